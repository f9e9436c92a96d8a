# cal_ctrl at 10 MHz on clk

create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

set data_inputs [all_inputs -no_clocks]

# Inputs
# The comparator, the bias_ok gate and the tester are taken as kit cells
# launched from clk: late by a fifth of the period, early at the edge itself,
# so that hold is repaired for a source with no delay of its own.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X $data_inputs
set_input_delay -max 20.0 -clock clk $data_inputs
set_input_delay -min 0.0 -clock clk $data_inputs

# Outputs
# Each output drives a kit buf_2 (1.7 fF) over about 30 um of route.
set_load 0.005 [all_outputs]
set_output_delay -max 20.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# On-chip variation, the same derate as the sign-off timing
set_timing_derate -late 1.05
set_timing_derate -early 0.95
