# GDS of one generated cell (written by amstick.layout.gen): reads <cell>.mag from the current folder
# and writes <cell>.gds there. AMSTICK_CELL names the cell.
if {[catch {
    drc off
    gds compress 0
    set cell $env(AMSTICK_CELL)
    if {![file exists $cell.mag]} {
        error "no file $cell.mag in [pwd]"
    }
    load $cell -silent
    gds write $cell.gds
} msg]} {
    puts "AMSTICK_TCL_ERROR $msg"
    quit -noprompt
}
puts "AMSTICK_DONE"
quit -noprompt
