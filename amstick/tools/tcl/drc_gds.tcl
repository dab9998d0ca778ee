# Write GDS of one cell and its subcells from Magic (written by amstick.signoff.drc).
# Values come from the environment: AMSTICK_CELL, AMSTICK_MAG_DIR, AMSTICK_SUBCELLS, AMSTICK_GDS.
if {[catch {
    set cell $env(AMSTICK_CELL)
    set magdir $env(AMSTICK_MAG_DIR)
    path search $magdir
    if {![file exists [file join $magdir $cell.mag]]} {
        error "no file $cell.mag in $magdir"
    }
@LOAD@    gds write $env(AMSTICK_GDS)
} msg]} {
    puts "AMSTICK_TCL_ERROR $msg"
    quit -noprompt
}
puts "AMSTICK_DONE"
quit -noprompt
