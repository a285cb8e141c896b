current_design caber_control

create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# q is decided on the rising edge and taken on the falling one, 5 ns later
set_input_delay 3.0 -clock clk [get_ports {q[*]}]
set_input_delay -min 0.5 -clock clk [get_ports {q[*]}]

set user_inputs [get_ports {start length[*] selfref threshold[*] trim_load trim_in[*] write_done}]
set_input_delay 2.0 -clock clk $user_inputs
set_input_delay -min 0.2 -clock clk $user_inputs
set_input_delay 2.0 -clock clk [get_ports rst_n]
set_input_delay -min 0.2 -clock clk [get_ports rst_n]
set_output_delay 2.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
