# C-only parasitic netlist (amstick.signoff.extract.extract_pex), Magic in batch with the kit's magicrc.
# The same extraction as extract_lvs.tcl, not in lvs mode: cthresh 0 keeps every coupling and substrate
# capacitor; rthresh stays at its default, so no wire resistance is written.
# The LOAD placeholder below is magic_load_cell.tcl (the cell, loaded by its full path; values through the environment).
@LOAD@
set wd $env(AMSTICK_WORKDIR)
extract path $wd
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o [file join $wd $env(AMSTICK_OUT)]
puts "@DONE_MARKER@"
quit -noprompt
