# CLOCKS
create_clock -name tclk -period 250 [get_ports tclk]
set_clock_uncertainty -setup 0.25 [get_clocks tclk]
set_clock_uncertainty -hold 0.05 [get_clocks tclk]

# osc_clk comes from the oscillator, unrelated to tclk, and is sampled only
# through two-register synchronisers, so no path from it is timed.
set_false_path -from [get_ports osc_clk]

# TESTER INTERFACE
set tester_inputs [delete_from_list [all_inputs] [get_ports {tclk osc_clk}]]
set_input_delay -clock tclk -max 50 $tester_inputs
set_input_delay -clock tclk -min 0 $tester_inputs
set_output_delay -clock tclk -max 50 [all_outputs]
set_output_delay -clock tclk -min 0 [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
