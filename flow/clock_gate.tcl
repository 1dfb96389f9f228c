# Map the RTL clock gate onto sky130_fd_sc_hd__dlclkp_1 before flattening.
# read_slang names each module instance apart, so the cells take one type first.
chtype -set sequencer_clock_gate t:sequencer_clock_gate*
techmap -map [file join [file dirname [info script]] clock_gate_map.v] t:sequencer_clock_gate
hierarchy -top $::env(DESIGN_NAME)

set gates [tee -q -s result.string select -list $::env(DESIGN_NAME)/t:sky130_fd_sc_hd__dlclkp_1]
if { [llength $gates] != 1 } {
  error "expected one sky130_fd_sc_hd__dlclkp_1 in $::env(DESIGN_NAME), found [llength $gates]"
}
