current_design molt_bank

create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_input_delay 2.0 -clock clk [get_ports {rst_n d_*}]
set_output_delay 2.0 -clock clk [get_ports {y_*}]
set_load 0.01 [get_ports {y_*}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n d_*}]
