# emejit_ctrl timing constraints
current_design emejit_ctrl

# Clock: 20 MHz
create_clock -name clk -period 50 [get_ports clk]
set_clock_transition 0.1 [get_clocks clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# rst_n is asynchronous and clears the synchroniser at once; only its release reaches
# the other flops, through irst_n, so no path from the port is timed. Its input delay is
# there only so that every input has one.
set_input_delay -clock clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Outputs
# bank and irst_n steer the phase generator, whose Ds timer starts at the rising edge, and
# valid and held_bank are read by the next stage with the held output: every output must
# settle within 5 ns of the edge.
set_output_delay -clock clk -max 45 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.05 [get_ports {bank irst_n}]
set_load 0.01 [get_ports {valid held_bank}]
