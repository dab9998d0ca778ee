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


def pc_x(col: int, width: float) -> float:
    """x of a poly contact's licon on column col of a cell `width` um wide (PC_EDGE_X next to an edge)."""
    x = col_x(col)
    if abs(x - COL_W) < 1e-9:
        return PC_EDGE_X
    if abs(width - COL_W - x) < 1e-9:
        return round(width - PC_EDGE_X, 3)
    return x


def gate_halves(l: float) -> tuple[float, float]:
    """A gate of length l is drawn from its x - left to its x + right: left is l/2 rounded down to the grid
    (0.075 / 0.075 for L 0.15, 0.11 / 0.115 for L 0.225)."""
    import math
    left = round(math.floor(l / 2 / UNIT + 1e-9) * UNIT, 3)
    return left, round(l - left, 3)


def track_y(t: int) -> float:
    return round(LI1_Y_OFFSET + t * LI1_Y_PITCH, 3)


# Power rails: met1 straps centred on the row edges, li1 straps under them, mcon every site
RAIL_M1_HALF = 0.245          # met1 rail 0.49 um wide
RAIL_LI_HALF = 0.085          # li1 rail 0.17 um wide
RAIL_MCON_X0 = 0.24           # mcon centres at 0.24 + 0.48 k
VGND_Y, VPWR_Y = 0.0, ROW_H

# Wells (implants: Magic writes them from the device and diffusion types; the bands below add to them)
NWELL_Y0 = 1.66               # n-well from here up to ROW_H + NWELL_EXT
NWELL_EXT = 0.19              # n-well overhang past the cell's top edge and side edges
PWELL_Y1 = NWELL_Y0           # p-region below the n-well edge

# Diffusion anchors for logic devices
NDIFF_Y0 = 0.36               # n diffusion strips start here and grow up by W
PDIFF_Y1 = 2.95               # p diffusion strips end here and grow down by W
NDIFF_Y1_MAX = round(NWELL_Y0 - 0.34, 3)    # diff.?: ndiff to n-well spacing 0.34
PDIFF_Y0_MIN = round(NWELL_Y0 + 0.18, 3)    # n-well enclosure of pdiff 0.18

# Tap diffusion (tap cell only): strips joined to the rail straps by li1, two contacts each
PTAP_Y0, PTAP_Y1 = 0.315, 1.065
NTAP_Y0, NTAP_Y1 = 2.265, 3.015
TAP_HALF_W = 0.105            # tap diffusion x = column centre +- 0.105 (0.21 wide): EDGE_DIFF from a site edge
TAP_ENC_LICON = 0.12          # licon.7: tap enclosure of a tap contact, along the strip (0.02 across it)

# Device rules the generator draws to (sky130 periphery rules)
L_MIN = 0.15
LICON = 0.17                  # licon / mcon / via cut
LICON_PITCH = 0.34            # contacts stacked along a strip
DIFF_ENC_LICON = 0.06         # diff enclosure of licon along the strip end (0.04 / 0.06 rule)
POLY_ENDCAP = 0.13            # poly extension past diffusion
PC_POLY_ENC = (0.05, 0.08)    # poly enclosure of a poly licon (x, y): licon.8 0.05, licon.8a 0.08 along y
PC_STRAP_ENC = 0.05           # the poly strap from a poly contact to its gate: 0.27 high (licon +- 0.05) ...
POLY_SPACE = 0.21             # ... unless the pad is closer than poly.2 to its gate: then as tall as the pad
LI_W = 0.17
LI_ENC_END = 0.08             # li1 enclosure of licon at strap ends
M1_W = 0.14
M1_ENC_MCON = (0.06, 0.03)    # met1 pad of an mcon 0.29 x 0.23: no taller than a met1 strap along a track

# Edges: what lies near a cell's left and right edge, so that the cell abuts our own cells and the kit's
# sky130_fd_sc_hs cells in either order and either row orientation (docs/template.md, "Edges").
EDGE_POLY = 0.105             # poly at least this far from a side edge: half of poly.2 (0.21)
EDGE_DIFF = 0.135             # diffusion and tap at least this far: half of diff/tap.3 (0.27)
EDGE_LI = 0.085               # li1 (but the rails) at least this far: half of li.3 (0.17)
# A poly contact on the column next to a side edge (0.24 um in) is drawn this far from the edge instead, so
# that its li1 pad (licon +- 0.165 along x, li.5) keeps EDGE_LI: 0.085 + 0.08 + 0.085.
PC_EDGE_X = 0.25
NPC_ENC_LICON = 0.10          # Magic's GDS output draws npc as each poly licon grown by 0.1 (sky130A.tech)
NPC_SPACE = 0.27              # npc.2; npc closer than this to a side edge is drawn out to the edge
# ... and there covers at least y 1.23..1.695, the band that the npc of most hs cells covers at their side
# edges (638 of the 752 hs edges with npc at the edge), so that ours and theirs merge over 0.27 or more
# (npc.1) or stay 0.27 apart (docs/template.md, "Edges": no error beside any of the 390 hs cells).
NPC_EDGE_Y = (1.23, 1.695)
IMPLANT_EXT = 0.19            # implant bands run this far past the row edges, as the n-well does
# Implant bands across the whole cell width (Magic mask hints), y ranges in um. Logic cells: the hs logic
# cells' nsdm below the n-well edge and psdm above it. Tap cell: the hs tap cell's bands.
IMPLANT_BANDS_LOGIC = {"NSDM": ((-IMPLANT_EXT, NWELL_Y0),), "PSDM": ((NWELL_Y0, ROW_H + IMPLANT_EXT),)}
IMPLANT_BANDS_TAP = {"NSDM": ((-IMPLANT_EXT, IMPLANT_EXT), (2.04, 3.14)),
                     "PSDM": ((IMPLANT_EXT, 1.275), (3.14, ROW_H + IMPLANT_EXT))}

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
