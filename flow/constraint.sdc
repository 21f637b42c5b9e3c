# Sequencer timing constraints

source /opt/signoff/sdc.tcl

create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port budgets
set outside [at_mean_arrival clk]
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max 1.0 $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 1.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# en is asynchronous. Its release is taken through the two-stage synchroniser,
# and only the first stage sees a data change at that edge, so recovery and
# removal at the registers are not timed. en to fc and pd stays timed.
set_false_path -from [get_ports en] -to [all_registers]

# count is tied on the macro's boundary and never switches while the counter
# runs, so its paths are not timed.
set_false_path -from [get_ports {count[*]}]
