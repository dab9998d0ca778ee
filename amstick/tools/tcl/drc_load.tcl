    # Read every subcell before the top cell, so that no use keeps the box written in its parent.
    foreach c $env(AMSTICK_SUBCELLS) {
        load [file join $magdir $c]
    }
    load [file join $magdir $cell]
    foreach c [cellname list allcells] {
        if {$c eq "(UNNAMED)"} continue
        if {![file exists [file join $magdir $c.mag]]} {
            error "cell $c was not read from $magdir"
        }
    }
