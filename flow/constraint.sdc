# MINTRA sequencer constraints

current_design mintra_sequencer

# Clock, 10 MHz
set clock_period 100.0
create_clock -name clk -period $clock_period [get_ports CLK]
set_clock_uncertainty 0.5 [get_clocks clk]

# Pin timing against the clock
set io_delay [expr {$clock_period * 0.2}]
set_input_delay $io_delay -clock clk [delete_from_list [all_inputs] [get_ports CLK]]
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [delete_from_list [all_inputs] [get_ports CLK]]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
