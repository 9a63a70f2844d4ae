# Hosta sinc3 decimator constraints

current_design hosta_sinc3

# Clock at fs = 5.12 MHz
create_clock -name clk -period 195.3 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Budget a fifth of the period outside the block
set inputs [all_inputs -no_clocks]
set_input_delay  39.0 -clock clk $inputs
set_output_delay 39.0 -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# Derate every path by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
