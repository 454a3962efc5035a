# ------------------------------------------------------------------------------
# constraint.sdc    1 MHz clock, pin budgets and 5% derate
# ------------------------------------------------------------------------------

set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 1.0 [get_clocks clk]

# Pin budgets
# cmp settles within 300 ns of the falling edge that starts its decision.
set_input_delay  200.0 -clock clk [get_ports {rst_n pd}]
set_input_delay  300.0 -clock clk -clock_fall [get_ports cmp]
set_output_delay 200.0 -clock clk [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05
