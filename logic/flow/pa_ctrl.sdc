# pa_ctrl: trim register constraints
current_design pa_ctrl

# 10 ns clock, far above a tester's rate
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# tester's drive, the DAC's gates
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.65 [all_outputs]   ;# pF: T4's DAC switch, 128 um2 of 7.4 nm oxide, and its wire

# port budgets, 20 % of the period
set inputs [get_ports {sdi ld rst_n}]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
