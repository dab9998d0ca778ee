# Tap cells of the amstick platform: the library's tap cell (TAP_CELL_NAME) at the tap policy's distance.
#
# OpenROAD's tapcell places the tap cells in a checkerboard: one tap every 2 x -distance along
# each row, every other row shifted by -distance. The tap policy's distance is the largest
# spacing of two neighbouring taps in one row, so -distance is half of it.
# Without end cells the checkerboard starts -distance or 2 x -distance into a row (measured on a
# 70-site core: rows with their first tap 27.84 um from the row's start), so the tap cell is also the
# end cell: every row then starts and ends with a tap.
if { ![info exists ::env(AMSTICK_TAP_MAX_DISTANCE)] || $::env(AMSTICK_TAP_MAX_DISTANCE) <= 0 } {
  utl::error FLW 900 "AMSTICK_TAP_MAX_DISTANCE (the tap policy's distance) is not set"
}
set amstick_tap_half [expr { $::env(AMSTICK_TAP_MAX_DISTANCE) / 2.0 }]
puts "amstick: tap policy distance $::env(AMSTICK_TAP_MAX_DISTANCE) um, tapcell -distance $amstick_tap_half"
tapcell \
  -distance $amstick_tap_half \
  -tapcell_master "$::env(TAP_CELL_NAME)" \
  -endcap_master "$::env(TAP_CELL_NAME)"
