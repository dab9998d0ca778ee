# written by amstick.verify.sta from amstick/tools/tcl/sta_read_check.tcl: read one Liberty and a structural
# netlist, link with no black boxes, time the paths against a virtual clock.
read_liberty {@LIB@}
read_verilog {@NETLIST@}
link_design -no_black_boxes @TOP@
create_clock -name vclk -period @PERIOD@
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition @INPUT_TRANSITION@ [all_inputs]
set_load @LOAD@ [all_outputs]
puts AMSTICK_MAX
report_checks -path_delay max -digits 6
puts AMSTICK_MIN
report_checks -path_delay min -digits 6
puts AMSTICK_DONE
