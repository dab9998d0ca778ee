# Tap policy, DRC gates and the originality check

## Policy

- Logic cells (am_inv_1 and the cells after it) carry no well or substrate taps.
- In every row, tap cells (am_tap_1) are placed at most **25 um** apart, measured from the left edge of one tap
  cell to the left edge of the next one in the same row.
- The first and the last tap cell of a row are at most **12.5 um** from the row's ends (measured from the row
  end to the nearest edge of the tap cell).

25 um is a round number under the largest passing distance measured between two tap cells (29.28 um on our
cells, 29.44 um on the kit stand-ins); 12.5 um is half of it and is under the largest passing distance measured
from one tap cell to the far edge of a logic cell (14.88 um on our cells, 14.72 um on the stand-ins). In the
code the numbers are `amstick.layout.template.TAP_MAX_DISTANCE` and `TAP_END_DISTANCE`
(`amstick.signoff.drc.TAP_POLICY_UM` repeats the first).

## Which rules decide it

Only Magic's full DRC style checks taps; the default style `drc(fast)` and `drc(routing)` report nothing on a
lone cell, and the kit's KLayout deck has no tap or latch-up rules. The rule texts Magic printed
(`drc listall why`, style `drc(full)`, sky130A technology) were:

- `All nwells must contain metal-connected N+ taps (nwell.4)`
- `N-diff distance to P-tap must be < 15.0um (LU.2)`
- `P-diff distance to N-tap must be < 15.0um (LU.3)`

In the kit's Magic technology the latch-up reach is grown from the tap contacts in steps that stay inside the
well (1.27 um steps inside the n-well, 0.84 um steps outside it), 15 um in all; the measured distances below
between cell edges are therefore a little different from 15 um and 30 um.

## What was run

`amstick.signoff.drc.measure_tap_distance(tap, logic, fill, sources, workdir, arrangement, max_count=80)` builds
single rows by abutment with `amstick.signoff.drc.array_mag` (no flipped rows), runs `amstick.signoff.drc.magic_drc` (flattened copy,
`drc style drc(full)`, `drc check; drc catchup`, boxes of `drc listall why` counted) and bisects on the number
of cells, bounded by count: the row with 0 cells must pass, the row with 80 cells must fail, and any error other
than nwell.4, LU.2 or LU.3 in a trial row stops the measurement. Arrangements:

- `one_tap_fill`: tap, k fill cells, one inverter. Span = from the tap cell's inner edge to the far edge of
  the inverter.
- `two_taps_fill`: tap, fill, one inverter in the middle, fill, tap (k fill cells in all). Span = between the
  inner edges of the two tap cells.
- `two_taps_logic`: tap, k inverters, tap. Span as above.

Run 1, kit stand-ins (2026-12-17, Magic 8.3.629): sky130_fd_sc_hd__tapvpwrvgnd_1, sky130_fd_sc_hd__inv_1 and
sky130_fd_sc_hd__fill_1 copied into a scratch folder with their GDS_FILE/GDS_START/GDS_END properties removed
(site 0.46 um, so the resolution is 0.46 um).

Run 2, our cells (2026-12-17, same Magic): am_tap_1, am_inv_1 and am_fill_1 generated with
`amstick.gen.build_layout(cell, out=...)` (now `amstick.layout.gen.build_layout`) from the stick files in labs/ of the working tree on top of commit
e224d98 (site 0.48 um, resolution 0.48 um).

| run | arrangement | largest passing row | its span | first failing row | its span | errors in the first failing row |
|---|---|---|---|---|---|---|
| 1 stand-ins | one_tap_fill | 29 fill | 14.72 um | 30 fill | 15.18 um | LU.2 x1, LU.3 x1 |
| 1 stand-ins | two_taps_fill | 61 fill | 29.44 um | 62 fill | 29.90 um | LU.2 x2, LU.3 x2 |
| 1 stand-ins | two_taps_logic | 21 inverters | 28.98 um | 22 inverters | 30.36 um | LU.2 x2, LU.3 x2 |
| 2 ours | one_tap_fill | 28 fill | 14.88 um | 29 fill | 15.36 um | LU.2 x1, LU.3 x1 |
| 2 ours | two_taps_fill | 58 fill | 29.28 um | 59 fill | 29.76 um | LU.2 x1, LU.3 x1 |
| 2 ours | two_taps_logic | 20 inverters | 28.80 um | 21 inverters | 30.24 um | LU.2 x2, LU.3 x2 |
| 3 ours, edge rules | one_tap_fill | 28 fill | 14.88 um | 29 fill | 15.36 um | LU.2 x1, LU.3 x1 |
| 3 ours, edge rules | two_taps_fill | 58 fill | 29.28 um | 59 fill | 29.76 um | LU.2 x1, LU.3 x1 |
| 3 ours, edge rules | two_taps_logic | 20 inverters | 28.80 um | 21 inverters | 30.24 um | LU.2 x2, LU.3 x2 |

Run 3, our cells after the edge rules of docs/template.md (2026-12-18, same Magic): am_tap_1's tap diffusion
0.21 wide and 0.75 long instead of a whole site by 0.635, generated with `amstick.layout.gen.build_layout` from
the working tree on top of commit acdaa62; the same call with max_count=80. The distances did not change.

(Run 2, two_taps_fill with 59 fill cells puts 29 on the left and 30 on the right of the inverter, so only one
side fails.) The row counts tried are listed by `TapMeasure.runs`; each arrangement took 8 to 9 Magic runs and
about 8 s.

Other Magic drc(full) results on our cells (same run): a lone am_inv_1 gives 5 errors (nwell.4 x1, LU.2 x2,
LU.3 x2); a lone am_fill_1 gives nwell.4 x1; am_tap_1 alone, tap|inv|tap, a 2-row array (second row mirrored
about x, sharing the VPWR rail, taps at the row ends) and a 3-row array with fill cells give 0; the 2 x 3
inverter array with no taps gives 25 (nwell.4 x1, LU.2 x12, LU.3 x12). The KLayout deck (front end, back end,
off-grid) gave 0 items on each of these, from Magic-written GDS.

Not measured: rows whose neighbour rows carry taps (a tap in an abutting row can also be within reach), and how
the flow's tap placer interprets its distance argument. A placed block has to be checked as a whole: count the
taps and run Magic drc(full) on it.

`tests/test_drc.py::test_tap_policy_row_passes_and_double_gap_fails` places a row at the policy's pitch with
the inverter in the middle of the gap (passes) and a row with twice the gap (fails LU.2 and LU.3).

`tests/test_drc.py::test_tap_row_at_the_measured_distance_and_one_site_past` runs the real Magic drc(full) (no
stand-in) on the two_taps_fill rows of the table above, with the counts written once in the test
(`TAP_MEASURED_TWO_TAPS_FILL`, naming run 3): 58 fill cells (span 29.28 um, checked against the cells' widths)
must give 0 errors, and 59 (29.76 um, one site more) must fail LU.2 and LU.3 and nothing else. Run 4
(2026-12-18, working tree on top of commit 4a8863b, same Magic; cells generated by the test from labs/;
`AMSTICK_BUILD=build-h-drc .venv/bin/python -m pytest -q -p no:cacheprovider -n 3 tests/test_drc.py`): both
passed, so run 3's two_taps_fill figures still hold on today's cells. The same two calls (`array_mag`,
`magic_drc`) on the two rows, measured by running them from a scratch script on the same tree, gave 0 errors for
58 and LU.2 x1, LU.3 x1 for 59 (both at x = 15.36 um, in the inverter, on its side with 30 fill cells), as in
the table.

## Things the DRC gates guard against (measured while writing them)

- Magic only keeps error markers that fall inside the checked box, and a width marker lies outside the shape
  (from the edge out to the rule distance). With the box set to the cell's bounding box, a met1 bar 0.135 um wide
  at the right edge of a cell reported no error at all; a lone bar 0.10 um wide reported none either. The gate
  grows the box by 20 um before `drc check`.
- The `box` of a `use` line is trusted until the child cell is read: with use boxes set to the cells' FIXED_BBOX
  (short of the n-well and rails that stick out of it), the flattened tap|inv|tap of kit stand-ins reported 40
  false errors (li1 width, met1 enclosure, n-well enclosure of N-tap) along the row edges. The gate reads every subcell before the top cell, and `array_mag` writes each child's real paint
  extent.
- `load` of a name with no .mag creates an empty cell and reports 0; a name missing locally is taken from the
  kit's folders on Magic's search path. The gate checks every file of the hierarchy first, sets the search path
  to the cell's folder alone, and checks again inside Magic; an empty cell is refused.
- A kit .mag with GDS_FILE makes `gds write` copy the old stream ("Copying output"); `magic_gds` refuses that and
  requires "Generating output for cell X" for every cell.
- The KLayout deck runs in deep mode and reports an error inside a sub-cell once, in the sub-cell's
  coordinates; the gate runs it on a flattened copy of the top cell, so each error is counted per placement
  and located in top-level coordinates, and the reader refuses an item that belongs to a sub-cell
  (docs/template.md, "Toolchain facts").
- Rows of our cells alone passed while rows mixing them with the platform's sky130_fd_sc_hs cells failed
  (implant, npc, poly, li1 and diffusion edges): every cell is now also judged in `hs_mixed`, two rows (the
  second flipped) in which hs inv_1, dlxtp_1 and einvp_1 each have the cell on both sides and the hs tap stands
  on both sides of the cell and of am_tap_1 (`amstick.signoff.drc.arrangements`, shared by the grader and the
  main job). Each edge rule has a planted case one grid step past it (tests/cases/drc/edge_cases.json).
- Planted rule cuts (tests/cases/drc/planted_rules.json, drawn by tests/test_drc.py, "planted rule cuts"):
  thirteen minimum rules, each drawn as a small group of shapes above a copy of tap|inv|tap, every group at least
  1.3 um from the others and from the row (more than the largest spacing drawn, nwell.2a). With every group
  exactly at its rule, Magic drc(full) and the kit's KLayout deck must report nothing; with one group one grid
  step (0.005 um) under its rule and the rest at theirs, each deck must report that rule and nothing else, only
  at that group. Both decks check all thirteen, and no second rule fires with any of them. The values were read
  in the kit's Magic technology (sky130A, "SkyWater SKY130: Open Source rules and DRC", version 1.0.493, section
  drc, under the heading named in the JSON) and in the kit's KLayout deck ("SKY130 DRC runset", release
  2024.2.11_01.09, FEOL and BEOL sections); the JSON quotes each rule's line, and the reader of the JSON finds
  the line in the kit and checks its number against the value.

  | rule | value (um) | Magic drc(full) | KLayout deck | drawn |
  |---|---|---|---|---|
  | diffusion width | 0.15 | diff/tap.1 | difftap.1_a (difftap.1 is the width across areaid:ce) | an n-diffusion bar; Magic writes its nsdm 0.125 around it |
  | diffusion spacing | 0.27 | diff/tap.3 | difftap.3 | two n-diffusions |
  | licon size | 0.17 | licon.1 | licon.3 (the deck's licon.1 is "licon should be rectangle") | a diffusion contact in an n-diffusion, li1 over it |
  | licon spacing | 0.17 | licon.2 | licon.2 | two diffusion contacts in one n-diffusion, one li1 strip over both |
  | poly width, spacing | 0.15, 0.21 | poly.1a, poly.2 | poly.1a, poly.2 | poly bars |
  | li1 spacing | 0.17 | li.3 | li.3 | li1 bars |
  | met1 spacing, width | 0.14, 0.14 | met1.2, met1.1 | m1.2, m1.1 | met1 bars |
  | met2 spacing, width | 0.14, 0.14 | met2.2, met2.1 | m2.2, m2.1 | met2 bars |
  | n-well width | 0.84 | nwell.1 | nwell.1 | an n-well holding an N-tap (tap diffusion, contact, li1) |
  | n-well spacing | 1.27 | nwell.2a | nwell.2a | two such n-wells |

  Run 4 (above) passed the at-limit case and all thirteen cuts. Found while drawing them (measured by running
  `magic_drc`, `magic_gds` and `klayout_drc` on planted copies from a scratch script, 2026-12-18, same tree):
  - Magic writes a licon only where a whole 0.17 um square fits in a contact (the technology's GDS output of
    CONT, squares-grid 0 170 170): a diffusion contact drawn 0.165 wide failed licon.1 in Magic, and the GDS
    Magic wrote from it held no licon there, so the deck reported nothing. The licon size cut therefore checks
    that Magic wrote no licon in that contact, writes the drawn contact into Magic's GDS as a licon (66/44) and
    runs the deck, which reports licon.3; at the rule, every licon Magic wrote in the contact groups is the drawn
    contact itself.
  - An n-well with no N-tap in it fails drc(full) with nwell.4 (a lone 0.84 x 2.0 um n-well did), so each
    planted n-well holds one.
  - Magic reading a .mag with a layer its technology does not name (`metal9`) prints `Unrecognized layer (type)
    name "metal9"`, drops that paint and goes on: such a copy checked clean in Magic and in the deck. The Magic
    gates now fail a run that prints that line (`amstick.signoff.drc.MAGIC_ERRORS`;
    `test_unknown_layer_in_a_mag_fails_the_magic_gates`), and the reader of planted_rules.json refuses a missing
    or unreadable file, a rule without a value or off the 0.005 um grid or unlike the kit's line, a layer the
    technology's types section does not name, an unknown kind, a rule no deck checks, and a rule missing from
    or added to the thirteen (`test_planted_rules_input_damaged_fails`).
- Results give places: a failing gate reports the count by rule and the first five errors with rule and x, y
  in um in the rows' coordinates (`amstick.signoff.drc.describe`).
- The KLayout deck without feol/beol writes a report with no categories; the gate refuses a report without
  categories or without both `poly.1a` (front end) and `m1.1` (back end), a report for another top cell, and a
  report left from an earlier run (it is deleted first).

## Originality check

`amstick.signoff.originality.check_original(gds, cell)` compares our cell with every kit cell of the same placement size
in sky130_fd_sc_hd (the kit) and sky130_fd_sc_hs (the flow's platform), after moving both so that their
boundaries' lower-left corners meet, by XOR of three layers: diffusion, poly (66/20) and met1 (68/20), each
kit cell as drawn and mirrored left to right. Size comes from the boundary layer (236/0 in the kit's GDS, 235/4 in
Magic's) and, for kit cells without one (the hd taps and fills), from the kit LEF's SIZE.

- Diffusion is diff (65/20) together with tap (65/44). With diff alone, the tap cell's diffusion is not compared
  at all: am_tap_1 then compares "equal" with sky130_fd_sc_hs__fill_1, __tap_1 and __tapvpwrvgnd_1 (empty
  diffusion and poly on both sides, identical met1 rails), although its tap diffusion, contacts and li1 differ.
- Zero kit cells compared is a failure of `check_original`: nothing was decided, and a wrong size read (a missing
  boundary, a wrong unit) would look the same. `originality()` still returns the comparison with its count 0, so a
  cell of a size no kit cell has can be reported as such.

Run on our cells (2026-12-17, same generator state as Run 2):

| cell | size | kit cells of that size compared | equal on diffusion, poly and met1 |
|---|---|---|---|
| am_inv_1 | 1.44 x 3.33 um | 6 (all hs) | none |
| am_tap_1 | 0.48 x 3.33 um | 5 (all hs) | none |
| am_fill_1 | 0.48 x 3.33 um | 5 (all hs) | sky130_fd_sc_hs__fill_1 |

am_fill_1 fails the check: it is equal to sky130_fd_sc_hs__fill_1 on every layer compared, and on n-well,
licon, li1 and mcon as well, because a fill cell drawn to the row template is nothing but the rails, and the
template's rails (met1 0.49 um, li1 0.17 um, mcon every 0.48 um) are the same as the platform's. It stays
listed as a failure until the fill cell is drawn differently or the project decides otherwise.
