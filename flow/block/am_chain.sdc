# Timing constraints of the am_chain block. Every value here is the block specification's
# (the block specification, sections Clock, Input and output, Derates, Limits); the amstick tests
# compare the two.
current_design am_chain

# The block has no clock port: a virtual clock times the paths from the inputs a, en0 and en1 to the
# outputs y and z.
create_clock -name vclk -period 5.000
set_clock_uncertainty -setup 0.100 [get_clocks vclk]
set_clock_uncertainty -hold 0.050 [get_clocks vclk]

set_input_delay -max 1.000 -clock vclk [get_ports a]
set_input_delay -min 0.200 -clock vclk [get_ports a]
set_input_delay -max 1.500 -clock vclk [get_ports en0]
set_input_delay -min 0.300 -clock vclk [get_ports en0]
set_input_delay -max 1.400 -clock vclk [get_ports en1]
set_input_delay -min 0.250 -clock vclk [get_ports en1]
set_output_delay -max 1.000 -clock vclk [get_ports y]
set_output_delay -min 0.200 -clock vclk [get_ports y]
set_output_delay -max 1.200 -clock vclk [get_ports z]
set_output_delay -min 0.100 -clock vclk [get_ports z]
set_input_transition 0.150 [get_ports a]
set_input_transition 0.200 [get_ports en0]
set_input_transition 0.180 [get_ports en1]
set_load 0.010 [get_ports y]
set_load 0.008 [get_ports z]

set_timing_derate -early 0.950
set_timing_derate -late 1.050

set_max_transition 1.000 [current_design]
set_max_capacitance 0.100 [current_design]
set_max_fanout 4 [current_design]
