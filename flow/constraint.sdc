# Controller constraints
current_design tsense_ctrl

# Clock at 32 MHz
create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_input_delay -clock clk -max 6.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 6.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Derate every cell and net delay by 5%, early and late. The flow applies it
# from here in every step, and the corner check reads it from 6_final.sdc.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
