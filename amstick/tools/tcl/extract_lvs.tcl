# LVS netlist (amstick.signoff.extract.extract_lvs), Magic in batch with the kit's magicrc.
# The LOAD placeholder below is magic_load_cell.tcl (the cell, loaded by its full path; values through the environment).
@LOAD@
set wd $env(AMSTICK_WORKDIR)
extract path $wd
extract all
ext2spice lvs
ext2spice -o [file join $wd $env(AMSTICK_OUT)]
puts "@DONE_MARKER@"
quit -noprompt
