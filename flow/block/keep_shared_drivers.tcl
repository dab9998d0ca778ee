# PRE_FLOORPLAN_TCL of the am_chain block: every driver of a net with more than one driver is kept.
# floorplan.tcl (2_1) runs eliminate_dead_logic right after this hook, and no flow variable skips it. It
# keeps, from each output port back, one driver of each net (the first one the database lists), so on the
# block's net z, driven by the two am_einvp_1 t0 and t1, it removed t0 without an error or a warning
# ("Removed 1 unused instances and 0 unused nets." in 2_1_floorplan.log; 6_final.v then held t1 alone, and
# the LVS of the merged GDS against 6_final.v still matched). eliminate_dead_logic keeps every dont-touch
# instance. Left dont-touch, the drivers lost their power connections (ODB-0383 "t0 is marked do not touch
# and will be skipped in global connections", at each global connection of the flow), so this wraps
# eliminate_dead_logic: each driver of such a net is dont-touch while it runs and not after. The block's
# sign-off compares 6_final.v with the block's netlist (amstick.block.nets), so a driver lost on the way is
# found there.
proc amstick_shared_drivers { } {
  set out {}
  foreach net [[ord::get_db_block] getNets] {
    if { [$net getSigType] != "SIGNAL" } {
      continue
    }
    set drivers {}
    foreach iterm [$net getITerms] {
      if { [$iterm isOutputSignal] } {
        lappend drivers [[$iterm getInst] getName]
      }
    }
    if { [llength $drivers] > 1 } {
      lappend out [$net getName] [lsort $drivers]
    }
  }
  return $out
}

rename eliminate_dead_logic amstick_flow_eliminate_dead_logic
proc eliminate_dead_logic { args } {
  set shared [amstick_shared_drivers]
  set insts {}
  foreach {net drivers} $shared {
    lappend insts {*}$drivers
    puts "AMSTICK-KEPT: net $net drivers $drivers: dont_touch during eliminate_dead_logic"
  }
  if { $insts != {} } {
    set_dont_touch [get_cells $insts]
  }
  amstick_flow_eliminate_dead_logic {*}$args
  if { $insts != {} } {
    unset_dont_touch [get_cells $insts]
  }
  puts "AMSTICK-KEPT: [expr {[llength $shared] / 2}] nets with more than one driver"
}
