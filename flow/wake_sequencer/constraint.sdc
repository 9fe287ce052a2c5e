# Wake sequencer constraints

# Clock from the bench, 100 MHz
create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Outputs drive the level shifters within the cycle
set_output_delay -max 2.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# en is asynchronous and only clears the registers. Its release must reach every register well within one cycle,
# because only sync[0] may leave zero on the next edge, so it keeps a 5 ns bound and loses its hold check.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]
