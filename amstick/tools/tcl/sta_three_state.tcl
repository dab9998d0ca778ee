# written by amstick.verify.sta from amstick/tools/tcl/sta_three_state.tcl: read one Liberty and a structural
# netlist with a tri-state cell, link with no black boxes, list the timing arcs OpenSTA made from each input of
# one instance to its output, and report the path through each of those arcs for each output transition.
@SETUP@
foreach rel {@RELATED@} {
    puts "AMSTICK_EDGES $rel"
    report_edges -from @INSTANCE@/$rel -to @INSTANCE@/@OUTPUT@
}
# each entry: tag, edge at the input pin (rise/fall), input pin, edge at the output pin (rise/fall)
foreach {tag in_edge rel out_edge} {@REPORTS@} {
    puts "AMSTICK_PATH $tag"
    report_checks -path_delay max -digits 6 -fields {slew cap input_pins} \
        -${in_edge}_through @INSTANCE@/$rel -${out_edge}_through @INSTANCE@/@OUTPUT@
}
puts AMSTICK_DONE
