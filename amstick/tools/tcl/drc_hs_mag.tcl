# Magic views of kit cells read from a GDS file (written by amstick.signoff.drc.hs_views).
# AMSTICK_GDS: the GDS holding the cells; AMSTICK_CELLS: their names; each cell is saved as <name>.mag in
# the current folder (amstick.signoff.drc writes their FIXED_BBOX into the files afterwards: set here, Magic
# wrote it scaled by 2 after rescaling its grid for the kit's GDS).
if {[catch {
    gds readonly false
    gds read $env(AMSTICK_GDS)
    foreach c $env(AMSTICK_CELLS) {
        load $c
        save $c
    }
} msg]} {
    puts "AMSTICK_TCL_ERROR $msg"
    quit -noprompt
}
puts "AMSTICK_DONE"
quit -noprompt
