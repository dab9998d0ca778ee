# PRE_CTS_TCL of the am_chain block: clock_tree_synthesis is not run.
# clock_tree_synthesis (step 4_1) stops with RSZ-0110 when the library has no buffer, also when the
# block has no clock net (its clock is virtual), and no flow variable skips it. This replaces the
# command by one that prints the skip plainly; the block's report lists it as a skipped step.
rename clock_tree_synthesis amstick_unused_clock_tree_synthesis
proc clock_tree_synthesis { args } {
  puts "AMSTICK-SKIPPED: clock_tree_synthesis (4_1 cts): the library has no buffer"
}
