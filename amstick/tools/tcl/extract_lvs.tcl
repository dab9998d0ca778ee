# LVS netlist (amstick.signoff.extract.extract_lvs), Magic in batch with the kit's magicrc.
# Values come through the environment (in batch mode Magic's $argv holds its own options), so a folder
# with a blank in its name stays one Tcl word. Magic's search path splits on blanks and colons: the
# layout's folder is put first on it only when its name has neither; the cell itself is loaded by its
# full path either way, and amstick.signoff.extract checks from which folder every cell was read.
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
ext2spice lvs
ext2spice -o [file join $wd $env(AMSTICK_OUT)]
puts "@DONE_MARKER@"
quit -noprompt
