# Synthesis of the sequencer onto sky130_fd_sc_hd cells, written as a JSON netlist to $SYNTH_JSON.
yosys -import

set flow_dir [file dirname [file normalize [info script]]]
set root [file dirname $flow_dir]
set ::env(DESIGN_NAME) sequencer
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set dont_use {-dont_use *lpflow* -dont_use *probe*}

# READ
read_liberty -lib $liberty
read_slang -D SYNTHESIS --keep-hierarchy --top sequencer $root/rtl/sequencer.sv
hierarchy -check -top sequencer
source $flow_dir/clock_gate.tcl

# MAP
synth -flatten -top sequencer
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# CHECK AND WRITE
check -assert
stat -liberty $liberty
write_json $::env(SYNTH_JSON)
