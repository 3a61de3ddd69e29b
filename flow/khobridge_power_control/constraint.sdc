current_design khobridge_power_control

set clk_name clk
set clk_port_name clk
set clk_period 1000
set io_fraction 0.2

create_clock -name $clk_name -period $clk_period [get_ports $clk_port_name]

# I/O BUDGETS
set_input_delay [expr {$clk_period * $io_fraction}] -clock $clk_name [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $io_fraction}] -clock $clk_name [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
