# Read a GDS into Magic and write a .mag per cell (amstick.block.signoff; run by amstick.tools.magic).
# Values come from the environment: AMSTICK_GDS, AMSTICK_TOP, AMSTICK_MAG_DIR.
if {[catch {
    set gds $env(AMSTICK_GDS)
    set top $env(AMSTICK_TOP)
    cd $env(AMSTICK_MAG_DIR)
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $top] < 0} { error "no cell $top in $gds" }
    load $top
    writeall force
    puts AMSTICK_DONE
} msg]} {
    puts "AMSTICK_TCL_ERROR $msg"
}
quit -noprompt
