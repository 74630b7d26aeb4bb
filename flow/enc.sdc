# clocks
create_clock -name clk -period 6.25 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
# rst_n is asserted asynchronously but timed against clk like the data inputs,
# because its release must reach every flop within the same cycle.
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs
set_input_delay -clock clk -max 1.25 $inputs
set_input_delay -clock clk -min 0.1 $inputs
set_output_delay -clock clk -max 1.25 $outputs
set_output_delay -clock clk -min 0.0 $outputs
