# Write GDS of one cell and its subcells from Magic (written by amstick.signoff.drc).
# Values come from the environment: AMSTICK_CELL, AMSTICK_MAG_DIR, AMSTICK_SUBCELLS, AMSTICK_GDS.
if {[catch {
@OPEN@@LOAD@    gds write $env(AMSTICK_GDS)
} msg]} {
    puts "AMSTICK_TCL_ERROR $msg"
    quit -noprompt
}
puts "AMSTICK_DONE"
quit -noprompt
