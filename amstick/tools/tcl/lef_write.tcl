# LEF view (amstick.signoff.lef.write_lef), Magic in batch with the kit's magicrc: `lef write -toplayer`,
# the kit's MACRO style (each pin's geometry on its top layer). Plain `lef write` folds the power straps
# into the pins; -pinonly and -hide give views unfit for placement.
# The LOAD placeholder below is magic_load_cell.tcl (the cell, loaded by its full path; values through the environment).
@LOAD@
lef write [file join $env(AMSTICK_WORKDIR) $cell] -toplayer
puts "@DONE_MARKER@"
quit -noprompt
