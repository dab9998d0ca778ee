# the opening of amstick/tools/tcl/sta_read_check.tcl and sta_three_state.tcl (filled by amstick.verify.sta): read
# one Liberty and a structural netlist, link with no black boxes, a virtual clock, input and output delays 0,
# the input transition and the output load.
read_liberty {@LIB@}
read_verilog {@NETLIST@}
link_design -no_black_boxes @TOP@
create_clock -name vclk -period @PERIOD@
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition @INPUT_TRANSITION@ [all_inputs]
set_load @LOAD@ [all_outputs]
