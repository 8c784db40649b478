# csla16_central clock and ports

current_design csla16_central
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_input_delay 0.5 -clock clk [delete_from_list [all_inputs] [get_ports {CLK RESET_B}]]
set_output_delay 0.5 -clock clk [all_outputs]
set_false_path -from [get_ports RESET_B]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [delete_from_list [all_inputs] [get_ports CLK]]
set_load 0.01 [all_outputs]
