# LEF view (amstick.signoff.lef.write_lef), Magic in batch with the kit's magicrc: `lef write -toplayer`,
# the kit's MACRO style (each pin's geometry on its top layer). Plain `lef write` folds the power straps
# into the pins; -pinonly and -hide give views unfit for placement.
# Values come through the environment (see extract_lvs.tcl for the search path and the full-path load).
set cell $env(AMSTICK_CELL)
set magdir $env(AMSTICK_MAGDIR)
if {![regexp {[\s:]} $magdir]} {
    path search [concat [list $magdir] [path search]]
}
load [file join $magdir $cell]
select top cell
lef write [file join $env(AMSTICK_WORKDIR) $cell] -toplayer
puts "@DONE_MARKER@"
quit -noprompt
