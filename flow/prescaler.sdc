# prescaler constraints, 100 kHz master clock
create_clock -name clk -period 10000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# pins
# The datasheet asks for edges of 1 ns or less on every input. At 1.5 ns the
# routed input nets reach the kit's 1.5 ns max_transition with no margin.
set_input_transition 1.0 [all_inputs]
set_load 0.029 [get_ports clk_fs]

# fanout
# The kit's Liberty sets no max_fanout, so without a limit here the fanout
# check has no pin to look at. Ten is a common bound for sky130_fd_sc_hd. The
# routed netlist's largest fanout is 5, at the clock tree's leaf buffers.
set_max_fanout 10 [current_design]

# asynchronous inputs
# range and rst_n change at any time. range reaches only its two-flop
# synchroniser, and rst_n only the clear of the reset synchroniser's first
# stage, so they get a bound on their delay and no hold check. The input
# delay only clocks the ports, because the bound replaces the setup check.
set_input_delay 0 -clock clk [get_ports {range rst_n}]
set_max_delay 5 -ignore_clock_latency -from [get_ports {range rst_n}]
set_false_path -hold -from [get_ports {range rst_n}]

# clk_fs into the clock generator
set_output_delay -max 2000 -clock clk [get_ports clk_fs]
set_output_delay -min 0 -clock clk [get_ports clk_fs]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
