current_design sequencer

# CLOCK
create_clock -name clk -period 2500 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# COMPARATOR DECISIONS
# HI and LO change a comparator delay after every edge, strobe plus latch, from
# 3 ns at the fast corner to 40 ns at the slow one.
set decisions [get_ports {HI LO}]
set_input_delay -clock clk -max 40 $decisions
set_input_delay -clock clk -min 3 $decisions
set_input_delay -clock clk -clock_fall -add_delay -max 40 $decisions
set_input_delay -clock clk -clock_fall -add_delay -min 3 $decisions

# MODE OUTPUTS
# SAMPLE, FIRST and CONV leave on the falling edge and must arrive within 1.0 us of it.
# phasegen retimes them on the next rising edge, 1.25 us after the launch.
set modes [get_ports {SAMPLE FIRST CONV}]
set_output_delay -clock clk -clock_fall -max 1500 $modes
set_output_delay -clock clk -clock_fall -min 0 $modes

# CODE OUTPUTS
set results [get_ports {CODE[*] DONE READY}]
set_output_delay -clock clk -max 1500 $results
set_output_delay -clock clk -min 0 $results

# ASYNCHRONOUS CONTROLS
# EN and RSTN clear the sequencer and are released through its synchroniser, so they
# keep only a bound on their delay to every flop and to the clock gate.
set controls [get_ports {EN RSTN}]
set_max_delay 20 -ignore_clock_latency -from $controls
set_false_path -hold -from $controls
