# Sign-off STA of the block at one corner (amstick.block.sta; filled by amstick.tools.runner.script).
read_liberty @LIB@
read_verilog @VERILOG@
link_design -no_black_boxes @TOP@
read_spef @SPEF@
read_sdc @SDC@
puts "AMSTICK_WS max [worst_slack -max]"
puts "AMSTICK_WS min [worst_slack -min]"
report_check_types -max_slew -max_capacitance -max_fanout
puts AMSTICK_DONE
