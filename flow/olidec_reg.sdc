# Olidec register constraints

current_design olidec_reg

# Clock of 2.048 MHz
create_clock -name clk -period 488.28125 [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]

# Budget 122 ns, about a quarter of the period, to the logic on each side
# The minimum input delay of 1 ns takes the inputs as launched on the same clock edge,
# through at least 1 ns of clock-to-output delay.
set data_inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay -max 122.0 -clock clk $data_inputs
set_input_delay -min 1.0 -clock clk $data_inputs
set_output_delay -max 122.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Drive the inputs from a small buffer and load each output with 10 fF
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $data_inputs
set_load 0.01 [all_outputs]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
