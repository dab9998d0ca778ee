# netgen LVS (amstick.tools.netgen.lvs) with the kit's setup; run as `netgen -batch source <this file>`.
# Values come through the environment; each "file cell" pair is a Tcl list, so a path with a blank stays
# one file name. netgen's own exit status is 0 whatever happens; a Tcl error (a file it cannot read) stops
# the script before the end marker.
lvs [list $env(AMSTICK_LAYOUT) $env(AMSTICK_LAYOUT_CELL)] [list $env(AMSTICK_REF) $env(AMSTICK_REF_CELL)] \
    $env(AMSTICK_SETUP) $env(AMSTICK_REPORT) -json
puts "@DONE_MARKER@"
