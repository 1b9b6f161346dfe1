# URBIS encoder constraints

current_design urbis_enc

# Define the clock
set period 50.0
create_clock -name clk -period $period [get_ports clk]

# Drive the inputs from inverters and load the outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# Constrain the coarse thermometer, settled 22 ns before the rising edge
set_input_delay -clock clk -max [expr {$period - 22.0}] [get_ports {coarse[*]}]
set_input_delay -clock clk -min [expr {$period - 22.0}] [get_ports {coarse[*]}]

# Constrain the fine thermometer, settled 24.5 ns before the falling edge
# The fine comparators decide just after the rising edge, so the delay counts from that edge.
# The path into the fine registers is a half period, as is the one from them to the code.
set_input_delay -clock clk -max [expr {$period / 2 - 24.5}] [get_ports {fine[*]}]
set_input_delay -clock clk -min [expr {$period / 2 - 24.5}] [get_ports {fine[*]}]

# Constrain the code, which the output samples 5 ns before the next rising edge
set_output_delay -clock clk -max 5.0 [get_ports {code[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*]}]

# Bound the reset and cut its hold side
# rst_n is released with no relation to clk and every register reloads on the next edge,
# so only the reset's spread across the registers matters.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Derate cells and nets by 5%
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
