# PRE_RESIZE_TCL of the am_chain block: repair_design is not run.
# repair_design (buffer insertion and gate sizing, step 3_4) stops with RSZ-0022 "no buffers found"
# when the library has no buffer, and no flow variable skips it. This replaces the flow's helper
# by one that prints the skip plainly; the block's report lists it as a skipped step.
proc repair_design_helper { } {
  puts "AMSTICK-SKIPPED: repair_design (3_4 resize): the library has no buffer"
}
