# written by amstick.verify.sta from amstick/tools/tcl/sta_read_check.tcl: read one Liberty and a structural
# netlist, link with no black boxes, time the paths against a virtual clock.
@SETUP@
puts AMSTICK_MAX
report_checks -path_delay max -digits 6
puts AMSTICK_MIN
report_checks -path_delay min -digits 6
puts AMSTICK_DONE
