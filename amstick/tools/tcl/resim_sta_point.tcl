# written by amstick.verify.resim.blockpoint from amstick/tools/tcl/resim_sta_point.tcl: read one Liberty and a
# netlist of one instance of one cell (every signal pin on a port of its own name), then, for each point, set the
# input transition on the arc's input port and the load on its output port and print OpenSTA's delay calculation
# of the arc (report_dcalc: its delay and output slew for both input edges, 6 digits).
read_liberty {@LIB@}
read_verilog {@NETLIST@}
link_design -no_black_boxes @TOP@
# each entry: tag, input transition (the Liberty's time unit), load (its capacitance unit)
foreach {tag slew load} {@POINTS@} {
    set_input_transition $slew [get_ports {@PORT_IN@}]
    set_load $load [get_ports {@PORT_OUT@}]
    puts "AMSTICK_POINT $tag"
    report_dcalc -from @INSTANCE@/@PIN_IN@ -to @INSTANCE@/@PIN_OUT@ -digits 6
}
puts AMSTICK_DONE
