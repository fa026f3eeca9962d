set clk_period 100.0
set port_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [get_ports {rst_n start uv_flag ov_flag fired}]
set outputs [get_ports {test_en check clear fire[*] done pass}]

set_input_transition 0.5 [all_inputs]
set_load 0.01 $outputs

# port delays count from the registers' mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# uv_flag, ov_flag and fired come from the test cell's latches with no clock and are
# synchronised inside, so a fifth of the period stands for their settling
set_input_delay {*}$outside -max $port_delay $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max $port_delay $outputs
set_output_delay {*}$outside -min 0.0 $outputs
