# ocadelta_decimator in the 1.2 V digital core
source /opt/signoff/sdc.tcl

# bit clock after the level shifter, 48 MHz
create_clock -name clk -period 20.833 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# neighbours in the core
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port budgets
# The delays count from the mean clock arrival at our registers once the tree is built, because the
# neighbours in the core sit on the same tree. Before the tree they count from the clk port.
set inputs [get_ports {reset din}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 5.0 $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 5.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
