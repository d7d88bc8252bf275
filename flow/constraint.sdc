current_design mode_controller

# CLK1 is the 6.78 MHz carrier (147.5 ns); we time it at 10 MHz for margin.
set clk_period 100.0
create_clock -name clk1 -period $clk_period [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk1]

# 5 % on-chip variation on every path
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# RST_N, STU and TEST are asynchronous and are synchronised inside, so only the synchronisers'
# own recovery and removal checks apply.
set_false_path -from [get_ports {rst_n stu test}]

# level shifters behind every output
set_output_delay [expr {0.2 * $clk_period}] -clock clk1 [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports {clk rst_n stu test}]
