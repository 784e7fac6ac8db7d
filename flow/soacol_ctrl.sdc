# Controller timing constraints

# Clock
create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Input budgets
# The reset synchroniser releases rst_n on the rising edge, so it changes at least 1 ns after
# that edge and settles within the first fifth of the period.
set_input_delay -clock clk -max 20.0 [get_ports rst_n]
set_input_delay -clock clk -min 1.0 [get_ports rst_n]

# The comparator resolves a few nanoseconds after the strobe rises on the falling edge, so comp
# is timed from that edge and leaves the rest of the half period to the sampling flop.
set_input_delay -clock clk -clock_fall -max 20.0 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 1.0 [get_ports comp]

# Output budgets
# The outputs reach the column through the always-on clamps and drivers.
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
