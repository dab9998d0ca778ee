# The amstick row template

Every number below lives in `amstick/layout/template.py`; the layout generator and every check read it from there.
Lengths are microns. Magic's internal grid for the sky130A tech (magscale 1 2) is 0.005 um, and every number is a
multiple of it.

| item | value | why |
|---|---|---|
| row height | 3.33 | the sky130hs platform's `SITE unit` is 0.48 x 3.33; our cells place in its rows |
| site | 0.48, name `unit` | the same SITE; every cell is a whole number of sites wide |
| met1 tracks | pitch 0.37, offset 0.185, both directions | the platform's `make_tracks.tcl` (met1 `-x_offset 0.185 -x_pitch 0.37 -y_offset 0.185 -y_pitch 0.37`) |
| li1 tracks | x 0.24 + 0.48 k, y 0.185 + 0.37 t | the platform's li1 tracks; signal pins sit on a crossing of them |
| stick columns | 0.24 (half a site), with offsets in 0.005 steps (docs/stick-format.md, "Offsets") | contacts and gates alternate on columns. licon.11 (diffusion contact to gate) is 0.05 for standard-cell gates in Magic's sky130A tech (0.055 for other gates; the KLayout deck the gates run has no licon.11). At L 0.15 a contact and a gate one column apart need 0.085 + 0.05 + 0.075 = 0.21 between centres: the 0.24 grid leaves 0.03 to spare. At L 0.225 (drawn 0.11 left and 0.115 right of its x) they need 0.245 with the contact on the left and 0.25 with it on the right: one column is 0.005 or 0.01 short, so a stretched cell places its gates and contacts with offsets at the rule's pitch instead of a column further |
| gate poly | from x - left to x + right, left = L/2 rounded down to the 0.005 grid (`gate_halves`): 0.075 / 0.075 at L 0.15, 0.11 / 0.115 at L 0.225 | L need only be on Magic's grid; a gate drawn centred would need L/2 on it (L a multiple of 0.01), which 0.225, 1.5 times the minimum, is not |
| power rails | met1 0.49 wide (y -0.245..0.245 and 3.085..3.575), li1 0.17 wide under it, one mcon per site at x 0.24 + 0.48 k | the width and placement of the sky130hs cells' rails, so the platform's PDN reaches ours the same way |
| n-well | y 1.66 to 3.52, x from -0.19 to width + 0.19 | the hs cells' edge; the overhang past the cell makes wells of abutting and flipped rows merge |
| p-region | below 1.66; `pwell` drawn in Magic under the VNB label | LVS body node of the pull-downs |
| n diffusion | strips start at y 0.36, top at most 1.32 | n-diffusion to n-well spacing 0.34; nsdm (Magic adds 0.125 round diffusion) stays 0.19 or more inside the row so abutting rows keep 0.38 nsdm spacing |
| p diffusion | strips end at y 2.95, bottom at least 1.84 | n-well enclosure of p-diffusion 0.18; hvtp (0.18 round the pull-ups) ends at 3.13, so flipped rows keep the 0.38 hvtp spacing |
| implants | nsdm, psdm and hvtp are written by Magic from the device and diffusion types; the generator adds full-width nsdm/psdm bands (see Edges) | the stick file draws no implant; hvtp follows from the gates, nsdm/psdm from the diffusion anchors above and the bands |
| tap diffusion | p tap y 0.315..1.065, n tap y 2.265..3.015, 0.21 wide (column centre +- 0.105: x 0.135..0.345 in the one-site tap), two contacts each, 0.12 from the strip's ends | 0.135 from the side edges: see Edges; licon.7 (a tap contact needs 0.12 of tap on two opposite sides; across the 0.21 strip there is 0.02, so the 0.12 is along it); the strips are 0.75 long so that two contacts fit at that enclosure |
| areaid.standardc (81/4) | the whole cell box | Magic writes it for cells with standard-cell transistors; the generator adds it with KLayout to the GDS of tap and fill cells |
| devices | pull-downs `sky130_fd_pr__nfet_01v8`, pull-ups `sky130_fd_pr__pfet_01v8_hvt` | the project's rule; the netlist check and the LVS check reject any other device |
| poly contact | licon 0.17, poly enclosure 0.05 along x and 0.08 along y (pad 0.27 x 0.33), poly strap to the gate 0.27 high (as tall as the pad, 0.33, when the pad is closer than poly.2 0.21 to its gate: `POLY_SPACE`), li1 pad 0.33 x 0.17 (li1 enclosure 0.08 along x; 0.17 x 0.33, along y, for a contact at its own gate's x; `pad track` or `pad column` on the `pc` line chooses either); on the column next to a side edge (0.24 in) the licon is drawn at 0.25 from the edge (`PC_EDGE_X`) | licon.8/8a and li.5; the pad meets li1 minimum area 0.0561 exactly; the poly pad's 0.05 along x and the 0.25 keep poly 0.115 and li1 0.085 from the edge (see Edges) |
| diffusion contacts | licon 0.17 at pitch 0.34 along a strip, 0.06 from the strip end | licon.5 |
| mcon (li1 to met1) | mcon 0.17, met1 pad 0.29 wide x 0.23 tall (`M1_ENC_MCON` (0.06, 0.03)); met1 straps 0.23 wide (the cut + 0.03 either side) | met1.5 (0.06 on one pair of opposite sides) and met1.4 (0.03); the pad is no taller than a strap, so a pad on track t and a met1 strap along track t + 1 keep met1.2 exactly: 0.37 - 0.115 - 0.115 = 0.14 (a pad 0.23 wide x 0.29 tall, as drawn before commit 54a5d68, left 0.11). A pad alone (0.0667 um^2) is under met1.6 (0.083): an mcon sits on a met1 strap |

## Edges

What a cell draws near its left and right edges decides whether it can stand beside another cell. The rules
below make every amstick cell abut every other amstick cell and the kit's sky130_fd_sc_hs cells (the sky130hs
platform's cells, `$FLOW_HOME/platforms/sky130hs/gds`) in either order and in either row orientation (as
drawn, and mirrored about x in the odd rows). The hs cells set the convention: a rule against a spacing of s
keeps a shape s/2 from the edge, or runs it to the edge as the hs cells do. The numbers are in
`amstick/layout/template.py` under "Edges".

| layer | at a side edge | reason |
|---|---|---|
| nsdm, psdm (logic cells) | full-width bands: nsdm y -0.19..1.66, psdm y 1.66..3.52 (`IMPLANT_BANDS_LOGIC`) | every hs cell draws nsdm and psdm to both side edges: nsdm y -0.19..1.66 at 750 of the 780 hs side edges, psdm y 1.66..3.52 at 636 (the others start psdm between 1.655 and 1.81, or are the taps' bands); implant that stops short of the edge leaves a gap under nsdm.1/psdm.1 (0.38) beside them: ours stopped 0.21 in |
| nsdm, psdm (tap cell) | the hs tap's bands: nsdm y -0.19..0.19 and 2.04..3.14, psdm y 0.19..1.275 and 3.14..3.52 (`IMPLANT_BANDS_TAP`) | sky130_fd_sc_hs__tapvpwrvgnd_1 draws exactly these; our tap then meets every neighbour the hs tap meets |
| nsdm, psdm (fill cell) | none | a fill cell is one site (0.48) wide, more than the 0.38 implant spacing between its neighbours |
| npc | npc closer than 0.27 (npc.2) to a side edge is drawn out to the edge, and there covers at least y 1.23..1.695 (`NPC_SPACE`, `NPC_EDGE_Y`) | 752 of the 780 hs side edges have npc reaching them, 638 of those covering y 1.23..1.695 (the others run from y 0.135..1.41 up to 0.525..2.155); every other hs npc stays 0.2 or more from the edge. Ours started 0.055 from the edge (npc.2); drawn to the edge over only its own y 1.11..1.48 it met hs inv_1's 1.23..1.70 over 0.25 (npc.1, 0.27); with 1.11..1.695 it meets every hs edge cleanly (sweep below) |
| poly | 0.105 or more from the edge (`EDGE_POLY`, half of poly.2 0.21); the reference inverter's poly pad is at 0.115 | no hs poly comes closer than 0.105 to a side edge; our pad was at 0.075 (poly.2 in both tools) |
| diffusion, tap | 0.135 or more (`EDGE_DIFF`, half of diff/tap.3 0.27) | no hs diffusion comes closer than 0.135 (tap: 0.155); am_tap_1's tap filled its whole site |
| li1 (but the rails) | 0.085 or more (`EDGE_LI`, half of li.3 0.17) | every hs cell has li1 at its edges only in shapes joined to the rails; the rest stays 0.085 or more from the edge (hs dlxtp_1: 0.085 at its right edge); our input pad was at 0.075 (li.3 beside dlxtp_1 in both tools) |
| hvtp | follows from the gates (0.18 round each pull-up gate) | 0.19 or more from the edge (half of hvtp.2) when no gate is on the column next to the edge; the hs cells draw no hvtp |
| n-well, rails | n-well x -0.19..W + 0.19; met1 and li1 rails to the edge | the same as the hs cells, so wells and rails merge |

The implant bands and the npc drawn out to the edge are Magic mask hints: `property MASKHINTS_NSDM` (and
PSDM, NPC) in the .mag holds boxes in internal units, which Magic adds to the layer when it writes GDS. They
change no device and no extraction (Magic extracts neither implant nor npc). The poly, li1 and tap rules
change drawn geometry; the cells whose layout changed with these rules are am_inv_1 (poly contact licon
0.01 to the right, its poly pad 0.27 x 0.33 instead of 0.33 x 0.27, its li1 pad 0.01 to the right) and am_tap_1
(tap diffusion 0.21 wide and 0.75 long, two contacts each at 0.12 from the ends); am_fill_1 is unchanged.

What was run (2026-12-18, Magic 8.3.629, KLayout 0.30.8, the working tree on top of commit acdaa62):

- `amstick.signoff.drc.rows_drc(arrangements(cell, "am_tap_1")["hs_mixed"], ...)` for each cell of
  `amstick.cells`: two rows (the second mirrored about x) of hs_tap, am_tap_1, hs_tap, cell, hs inv_1, cell,
  hs dlxtp_1, cell, hs einvp_1, cell, hs_tap, am_tap_1, hs_tap (hs_tap = sky130_fd_sc_hs__tapvpwrvgnd_1, the
  platform's `TAP_CELL_NAME`). Before the change (the committed views of commit acdaa62): am_inv_1 Magic 157
  boxes (diff/tap.3 144, li.3 8, poly.2 5), KLayout 82 items (difftap.3 16, li.3 2, npc.2 6, nsdm.1 20, poly.2 2,
  psdm.1 36); am_tap_1 Magic 373 (diff/tap.3), KLayout 42 (difftap.3); am_fill_1 Magic 144 (diff/tap.3, from the
  neighbouring am_tap_1), KLayout 16. After: 0 in both tools for all three
  (`tests/test_drc.py::test_every_cell_abuts_the_hs_cells_clean`).
- `amstick.signoff.drc.sweep_hs_library(cell, gds, workdir)` with each cell's GDS from
  `amstick.layout.gen.build_layout`: the KLayout deck (flat) on rows cell | H | cell, each row twice (the
  second mirrored about x), for every one of the 390 one-row cells of the platform's sky130_fd_sc_hs GDS
  (780 rows a cell): 0 items for am_inv_1 (18 s), am_fill_1 (21 s) and am_tap_1 (24 s). Magic was not run on
  this sweep, only on the rows above. The counts of hs edges in the table were taken with klayout.db from the
  same GDS on the same day.
- `tests/test_drc.py::test_edge_rule_planted_just_past_fails` draws each rule one grid step (0.005) past its
  value in a copy of the cell, beside an hs cell that sits at the same rule (tests/cases/drc/edge_cases.json):
  each fails in its own rule only (KLayout nsdm.1, psdm.1, npc.2, npc.1; both tools poly.2, li.3, diff/tap.3),
  and at the rule it passes.
- Rows of our cells alone stay clean (`test_rows_of_our_cells_alone_stay_clean`,
  `test_tap_inv_tap_clean_in_magic_and_klayout`, `test_array_2x3_flipped_clean_in_magic_and_klayout`), and the
  tap distances of docs/tap-policy.md measured again with the new tap came out the same (Run 3 there).

## Tap policy
Logic cells carry no taps. The tap cell `am_tap_1` (one site) ties the p-region to VGND and the n-well to VPWR.
In every row, tap cells stand at most 25 um apart (`TAP_MAX_DISTANCE`, left edge to left edge) and the first and
last tap cell at most 12.5 um from the row's ends (`TAP_END_DISTANCE`). docs/tap-policy.md gives the measurement
that sets these numbers from the latch-up rules that Magic's `drc(full)` style checks (LU.2, LU.3, nwell.4): the
largest passing gap between two tap cells measured on our cells was 29.28 um (run 2 there).

## Pins
Signal pins are li1 squares on an li1 track crossing; VGND and VPWR are the met1 rails; VPB is a label on the
n-well and VNB on the p-region. Port order in the layout and the CDL is the kit's: inputs, VGND, VNB, VPB, VPWR,
outputs.

## Toolchain facts behind the template and the DRC gates

Measured on this machine (Magic 8.3.629, KLayout 0.30.8); see also the shared toolchain notes, "Toolchain facts
measured on this kind of machine" (sections Magic, KLayout kit deck, and "Found while drawing am_einvp_1 and
am_latz_1"). The other tool facts a cell author meets: OpenSTA's Warning 199 with a missing cell
(docs/characterization.md, "OpenSTA read check"), netgen's "Not checked" for a cell with no devices
(docs/signoff.md).

- **Magic drops DRC markers outside the checked box.** Magic keeps only the error markers inside the box it
  checks, and a width marker lies outside the shape (from its edge out to the rule distance): with the box set
  to the cell's bounding box, a met1 bar 0.135 um wide at the right edge of a cell reported no error at all.
  The gate therefore grows the box by 20 um (`amstick.signoff.drc.MAGIC_MARGIN_UM`, filled into
  amstick/tools/tcl/drc_magic.tcl) before `drc check`.
- **Magic does not check implants or npc.** In the mixed rows, nsdm.1, psdm.1, npc.1 and npc.2 came only from
  the kit's KLayout deck; Magic drc(full) gave poly.2, li.3 and diff/tap.3. Both tools run on every row.
- **Mask hints.** `property MASKHINTS_NSDM 0 -38 288 332` (values as separate words, internal units) is
  stored and written to GDS; the same values given as one quoted word were stored empty.
- **Magic reading the hs GDS** rescales its grid ("units rescaled by factor of 5 / 1"); a FIXED_BBOX set with
  `property` after the read was saved doubled, so `amstick.signoff.drc.hs_views` writes FIXED_BBOX (from the
  cell's 236/0 boundary) into the saved .mag itself.
- **The KLayout deck reports sub-cell errors in sub-cell coordinates.** The kit's deck (sky130A_mr.drc) runs in
  deep (hierarchical) mode, fixed in the deck: an error inside a sub-cell is reported once, in that cell's
  coordinates, with only the cell's name, whatever the number of its placements; a report read as if it were
  flat puts such errors in the wrong place and counts them wrong. The gate runs the deck on a flattened copy
  of the top cell (`amstick.signoff.drc.flat_copy`), so every item is in top-level coordinates and each
  placement counts, and the report reader refuses an item that belongs to any other cell
  (`tests/test_drc.py::test_klayout_places_sub_cell_errors_at_top_level`: a sub-cell with one m1.2 error
  placed three times gives 1 item in the sub-cell as it is, 3 items at the three places flattened). Flattening
  was chosen over transforming each item by its cell's placements because the report names the cell but not
  the placement path, and the flat count is what a reader of the layout sees.
- **The sky130hs .lyt and KLayout 0.30.** KLayout 0.30 reads the LEF/DEF layer suffixes of a technology file
  from keys named `*-suffix-string` and `*-datatype-string`; the platform's sky130hs.lyt has only the older
  keys, so with KLayout 0.30.8 the flow's merged GDS put all routing, special routing and DEF pins on new
  layers (3/0, 5/0, 7/2, ...) instead of li1..met5 (measured on the am_chain block). The block flow adds the
  keys to its copy of the platform (`amstick.block.flow.fix_lyt`); a DRC of a merged GDS made with the kit's
  file alone would check the cells but not the routing.
