    # The cell and its folder from the environment (filled in for the OPEN placeholder of drc_magic.tcl and
    # drc_gds.tcl). Only our folder on the search path: the kit's mag/ folders must not supply a cell.
    set cell $env(AMSTICK_CELL)
    set magdir $env(AMSTICK_MAG_DIR)
    path search $magdir
    if {![file exists [file join $magdir $cell.mag]]} {
        error "no file $cell.mag in $magdir"
    }
