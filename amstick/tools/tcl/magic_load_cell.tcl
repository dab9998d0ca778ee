# Load one cell of a layout folder in Magic: filled in for the LOAD placeholder by amstick.signoff.extract.run_magic into
# extract_lvs.tcl, extract_pex.tcl and lef_write.tcl. Values come through the environment (in batch mode
# Magic's $argv holds its own options), so a folder with a blank in its name stays one Tcl word. Magic's search
# path splits on blanks and colons: the layout's folder is put first on it only when its name has neither; the
# cell itself is loaded by its full path either way, and amstick.signoff.extract checks from which folder
# every cell was read.
set cell $env(AMSTICK_CELL)
set magdir $env(AMSTICK_MAGDIR)
if {![regexp {[\s:]} $magdir]} {
    path search [concat [list $magdir] [path search]]
}
load [file join $magdir $cell]
select top cell
