# sar_trim: 50 MHz trim clock from the tester
current_design sar_trim

create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net delay
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# tester drive and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Port budgets count from the registers' mean clock arrival once the tree is built, so this
# file is sourced again after clock tree synthesis.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set tester_inputs [get_ports {reset trim_start votes[*]}]
set_input_delay {*}$outside -max 4.0 $tester_inputs
set_input_delay {*}$outside -min 0.0 $tester_inputs
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# pol comes from the analog comparator with no clock and goes straight into the two-stage
# synchroniser, so it gets a bound on its wire and no hold check.
set_max_delay 4.0 -ignore_clock_latency -from [get_ports pol]
set_false_path -hold -from [get_ports pol]
