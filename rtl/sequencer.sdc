create_clock -name clk -period 25.0 [get_ports clk]

# array-edge inputs and line buffers on the same phase clock
set_input_delay 5.0 -clock clk [all_inputs -no_clocks]
set_output_delay 5.0 -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.005 [all_outputs]
