# Layout of one cell from its stick file (written by amstick.layout.gen): box/paint/label commands,
# then the cell's properties; saved as <cell>.mag in the current folder. AMSTICK_CELL names the cell.
if {[catch {
    tech unlock *
    snap internal
    drc off
    load $env(AMSTICK_CELL) -silent
@COMMANDS@
    save $env(AMSTICK_CELL)
} msg]} {
    puts "AMSTICK_TCL_ERROR $msg"
    quit -noprompt
}
puts "AMSTICK_DONE"
quit -noprompt
