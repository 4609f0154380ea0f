# CLOCK
# 20 MHz, both edges used; inputs change about 12.5 ns from an edge
create_clock -name clk -period 50.0 -waveform {0 25} [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# PORTS
set inputs [list [get_ports phi2] [get_ports px0] [get_ports px1] [get_ports px2] \
              [get_ports py] [get_ports dy] [get_ports rst_n]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.02 [all_outputs]

# The PHI, PX, PY and DY inputs and the reset's release reach only the first stages of
# synchronisers, so they keep a bound on their delay and no hold check
set_input_delay 0.0 -clock clk $inputs
set_max_delay 10.0 -ignore_clock_latency -from $inputs
set_false_path -hold -from $inputs

# the W pins must settle before PX rises, over 180 ns after the step
set_output_delay 20.0 -clock clk -max [all_outputs]
set_output_delay 0.0 -clock clk -min [all_outputs]
