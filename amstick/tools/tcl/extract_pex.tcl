# C-only parasitic netlist (amstick.signoff.extract.extract_pex), Magic in batch with the kit's magicrc.
# The same extraction as extract_lvs.tcl, not in lvs mode: cthresh 0 keeps every coupling and substrate
# capacitor; rthresh stays at its default, so no wire resistance is written.
# Values come through the environment (see extract_lvs.tcl for the search path and the full-path load).
set cell $env(AMSTICK_CELL)
set magdir $env(AMSTICK_MAGDIR)
set wd $env(AMSTICK_WORKDIR)
if {![regexp {[\s:]} $magdir]} {
    path search [concat [list $magdir] [path search]]
}
load [file join $magdir $cell]
select top cell
extract path $wd
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o [file join $wd $env(AMSTICK_OUT)]
puts "@DONE_MARKER@"
quit -noprompt
