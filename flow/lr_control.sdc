# lr_control constraints

current_design lr_control

# 500 kHz board clock
set clk_period 2000.0
set io_share 0.2
create_clock -name clk -period $clk_period [get_ports clk]

# board inputs
# Inputs are launched from either clock edge, so every input and output is budgeted against both.
set inputs [all_inputs -no_clocks]
set_input_delay [expr {$clk_period * $io_share}] -clock clk $inputs
set_input_delay [expr {$clk_period * $io_share}] -clock clk -clock_fall -add_delay $inputs

# decodes into the analog drivers
# Each output drives one driver cell, budgeted at the largest input in lr_drivers (sg13g2_inv_4).
set_load 0.0112 [all_outputs]
set_output_delay [expr {$clk_period * $io_share}] -clock clk [all_outputs]
set_output_delay [expr {$clk_period * $io_share}] -clock clk -clock_fall -add_delay [all_outputs]

# 5% derate at every corner, and the input drive
source $::env(PROJECT_ROOT)/flow/lr_control_derate.tcl
