# clocks
create_clock -name clk -period 6.25 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The receiver output clocks the toggle flop directly. It is modelled as a clock
# at the closest pulse spacing (a reflection and the next pulse, 5 ns) so that
# the toggle loop and the flop's pulse width are timed.
create_clock -name pulse -period 5.0 [get_ports pulse]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs
set_input_delay -clock clk -max 1.25 $inputs
set_input_delay -clock clk -min 0.1 $inputs
set_output_delay -clock clk -max 1.25 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# pulse is asynchronous to clk and enters through the synchroniser, so the
# toggle flop's paths into the first stages carry no hold check. Their delay is
# bounded at 1 ns, which keeps the rising- and falling-edge samplers well inside
# one half period of each other.
set_max_delay -ignore_clock_latency -from [get_clocks pulse] -to [get_clocks clk] 1.0
set_false_path -hold -from [get_clocks pulse] -to [get_clocks clk]

# rst_n is timed against clk. At the toggle flop it meets the pulse clock, which
# bears no phase relation to it, so that path is bounded at one clk period and
# carries no removal check.
set_max_delay -ignore_clock_latency -from [get_ports rst_n] -to [get_clocks pulse] 6.25
set_false_path -hold -from [get_ports rst_n] -to [get_clocks pulse]
