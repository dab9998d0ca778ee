"""The 3.33 um row template: every number that the generator and the checks read.

docs/template.md states each number and the reason for it. Lengths are microns; Magic internal
units are 0.005 um (sky130A tech, magscale 1 2), so every number here is a multiple of 0.005.
"""
from __future__ import annotations

UNIT = 0.005                  # um per Magic internal unit (magscale 1 2)

# Rows and sites (the sky130hs platform's SITE unit)
ROW_H = 3.33
SITE_W = 0.48
SITE_NAME = "unit"

# Routing tracks of the sky130hs platform (make_tracks.tcl)
LI1_X_OFFSET, LI1_X_PITCH = 0.24, 0.48
LI1_Y_OFFSET, LI1_Y_PITCH = 0.185, 0.37
MET1_OFFSET, MET1_PITCH = 0.185, 0.37
N_TRACKS = 9                  # met1/li1 horizontal tracks in a row: y = 0.185 + 0.37 t, t = 0..8

# Stick coordinates: a column is half a site; column c sits at x = c * COL_W
COL_W = SITE_W / 2


def col_x(c: int) -> float:
    return round(c * COL_W, 3)


def track_y(t: int) -> float:
    return round(LI1_Y_OFFSET + t * LI1_Y_PITCH, 3)


# Power rails: met1 straps centred on the row edges, li1 straps under them, mcon every site
RAIL_M1_HALF = 0.245          # met1 rail 0.49 um wide
RAIL_LI_HALF = 0.085          # li1 rail 0.17 um wide
RAIL_MCON_X0 = 0.24           # mcon centres at 0.24 + 0.48 k
VGND_Y, VPWR_Y = 0.0, ROW_H

# Wells and implants (edges; implants are written by Magic from the diffusion types)
NWELL_Y0 = 1.66               # n-well from here up to ROW_H + NWELL_EXT
NWELL_EXT = 0.19              # n-well overhang past the cell's top edge and side edges
PWELL_Y1 = NWELL_Y0           # p-region below the n-well edge

# Diffusion anchors for logic devices
NDIFF_Y0 = 0.36               # n diffusion strips start here and grow up by W
PDIFF_Y1 = 2.95               # p diffusion strips end here and grow down by W
NDIFF_Y1_MAX = NWELL_Y0 - 0.34    # diff.?: ndiff to n-well spacing 0.34
PDIFF_Y0_MIN = NWELL_Y0 + 0.18    # n-well enclosure of pdiff 0.18

# Tap diffusion (tap cell only): strips that touch the rail straps
PTAP_Y0, PTAP_Y1 = 0.315, 0.95
NTAP_Y0, NTAP_Y1 = 2.38, 3.015

# Device rules the generator draws to (sky130 periphery rules)
L_MIN = 0.15
LICON = 0.17                  # licon / mcon / via cut
LICON_PITCH = 0.34            # contacts stacked along a strip
DIFF_ENC_LICON = 0.06         # diff enclosure of licon along the strip end (0.04 / 0.06 rule)
POLY_ENDCAP = 0.13            # poly extension past diffusion
PC_POLY_ENC = (0.08, 0.05)    # poly enclosure of a poly licon (x, y)
LI_W = 0.17
LI_ENC_END = 0.08             # li1 enclosure of licon at strap ends
M1_W = 0.14
M1_ENC_MCON = (0.03, 0.06)

# Devices allowed in any cell
ALLOWED_DEVICES = {
    "n": "sky130_fd_pr__nfet_01v8",
    "p": "sky130_fd_pr__pfet_01v8_hvt",
}

# Tap policy: logic cells carry no taps; the tap cell (the cell whose definition file gives role "tap",
# amstick.cells) is placed at least every
# TAP_MAX_DISTANCE um along a row (see docs/template.md for how the number was derived).
TAP_MAX_DISTANCE = 25.0       # tap cell to tap cell, left edge to left edge (docs/tap-policy.md)
TAP_END_DISTANCE = 12.5       # first and last tap cell from the row's ends

# Power pin names, in the kit's order
POWER_PINS = ("VGND", "VNB", "VPB", "VPWR")
