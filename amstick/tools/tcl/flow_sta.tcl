# Sign-off STA of the block at one corner (amstick.block.sta; filled by amstick.tools.runner.script).
# THROUGH: pairs of pins (an input and the output of one cell, each driver of a net with more than one driver);
# for each pair the worst path through both, at max and at min, or "none" when OpenSTA finds no such path.
read_liberty @LIB@
read_verilog @VERILOG@
link_design -no_black_boxes @TOP@
read_spef @SPEF@
read_sdc @SDC@
puts "AMSTICK_WS max [worst_slack -max]"
puts "AMSTICK_WS min [worst_slack -min]"
foreach {amstick_from amstick_to} @THROUGH@ {
  foreach amstick_kind {max min} {
    set amstick_paths [find_timing_paths -through [get_pins $amstick_from] -through [get_pins $amstick_to] \
                         -path_delay $amstick_kind]
    if { [llength $amstick_paths] == 0 } {
      puts "AMSTICK_THROUGH $amstick_from $amstick_to $amstick_kind none"
    } else {
      set amstick_path [lindex $amstick_paths 0]
      puts "AMSTICK_THROUGH $amstick_from $amstick_to $amstick_kind [get_property $amstick_path slack]\
            [get_full_name [get_property $amstick_path startpoint]]\
            [get_full_name [get_property $amstick_path endpoint]]"
    }
  }
}
report_check_types -max_slew -max_capacitance -max_fanout
puts AMSTICK_DONE
