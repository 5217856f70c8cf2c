# Sequencer of the TDI column: 32 MHz, eight clocks a 250 ns slot
set clk_period 31.25
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Bench inputs, launched by the bench's registers on the rising edge of the same clock
set bench_inputs [get_ports {rst_n test load code_in[*]}]
set_input_delay -clock clk -max 6.0 $bench_inputs
set_input_delay -clock clk -min 1.0 $bench_inputs

# The comparator is strobed in the low half of the clock and decides before the next rising edge.
# Its SR latch holds dec until the following strobe.
set_input_delay -clock clk -clock_fall -max 8.0 [get_ports dec]
set_input_delay -clock clk -clock_fall -min 1.0 [get_ports dec]

# phi2 is sampled by phi2_q with no timed relation to the clock, so only its wire is bounded.
# In the column it rises 10 ns ahead of a clock edge, and 5 ns keeps the lock on that edge.
# The zero input delay only gives the port a clock, so that no input is left unclocked.
set_input_delay -clock clk 0.0 [get_ports phi2]
set_max_delay -ignore_clock_latency -from [get_ports phi2] 5.0
set_false_path -hold -from [get_ports phi2]

# Switch drivers and comparator controls, settled well inside the slot's first clock
set_output_delay -clock clk -max 6.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
