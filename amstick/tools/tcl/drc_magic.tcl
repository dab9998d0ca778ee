# Magic DRC of one cell in the full rule style, on a flattened copy (written by amstick.signoff.drc).
# Cell name and folder come from the environment: in batch mode $argv holds Magic's own options.
# Prints one AMSTICK_DRC_ERROR line per error box, AMSTICK_DRC_COUNT n, then AMSTICK_DONE.
if {[catch {
@OPEN@    drc style @STYLE@
    if {[drc list style] ne "@STYLE@"} {
        error "DRC style is [drc list style], not @STYLE@"
    }
@LOAD@    set flat ${cell}__amstick_flat
    flatten $flat
    load $flat
    select top cell
    select area
    if {[llength [lindex [what -list] 0]] == 0} {
        error "cell $cell is empty: no paint after flattening"
    }
    select clear
    select top cell
    # Magic keeps only error markers inside the checked box, and a width marker lies outside the
    # shape: a too-narrow bar at the cell's right or top edge was dropped (measured). Check a margin.
    box grow c @MARGIN_UM@um
    drc check
    drc catchup
    units microns
    set n 0
    foreach {rule boxes} [drc listall why] {
        foreach bx $boxes {
            puts "AMSTICK_DRC_ERROR\t$rule\t$bx"
            incr n
        }
    }
    puts "AMSTICK_DRC_COUNT $n"
} msg]} {
    puts "AMSTICK_TCL_ERROR $msg"
    quit -noprompt
}
puts "AMSTICK_DONE"
quit -noprompt
