current_design cal_sar

set clk_period 200.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# rst_n, pd and comp are slow or asynchronous, so a fifth of the period is ample
set_input_delay $io_delay -clock clk [get_ports {rst_n pd comp}]
set_output_delay $io_delay -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# 5% on cells and nets, so every reported slack includes it
set_timing_derate -early 0.95
set_timing_derate -late 1.05
