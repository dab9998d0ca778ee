# Grading

Two kinds of submission are graded: a **stick file** for a lab's cell (`amstick.grade.grader`) and a **row file**
naming the library's cells left to right (`amstick.grade.rows`). Each grading works in a run folder of its own,
deletes nothing, and writes a score sheet `NAME.score.md` and `NAME.score.json` that lists every check with its
result and points: `pass`, `fail` (it ran and found problems), `error` (it could not run: a tool, file or report
missing, a crash; no points, one line saying why) or `not run` (a check it needs did not pass; no points).

## A lab's cell: `python -m amstick grade LAB SUBMISSION.stick [--out DIR]`

| check | points | needs | what it checks |
|---|---|---|---|
| parse | 5 | | the stick file parses (docs/stick-format.md) |
| netlist | 10 | parse | pins and their directions (the CDL's `*.PININFO`), device counts and gate lengths agree with the lab's netlist |
| layout | 5 | parse | Magic writes the layout and streams its GDS |
| template | 10 | layout | pins on li1 track crossings, the cell width in whole sites, areaid.standardc over the cell, the VGND and VPWR rails as the template draws them |
| drc | 20 | layout | Magic drc(full) and the kit's KLayout deck report zero on tap\|cell\|tap, a 2 x 3 array (second row flipped) and rows beside the kit's hs cells (`amstick.signoff.drc.arrangements`) |
| lvs | 25 | layout | netgen against the lab's CDL (unique match, no property errors), the same port order, only nfet_01v8 pull-downs and pfet_01v8_hvt pull-ups |
| function | 10 | layout | every input vector on the extracted netlist in ngspice at tt against the lab's Verilog model in Icarus Verilog |
| lef | 15 | layout | Magic's LEF: class, site, size, every pin on a shape of its net |

The points add up to 100 (`amstick.grade.grader.CHECKS`; tests/test_grade.py checks this table against it).

### The function check

The layout is extracted by Magic as a C-only netlist (`amstick.signoff.extract.extract_pex`) and run through
`amstick.verify.funcsim.check_function` at the typical corner (`amstick.corners.TYPICAL`, tt) against
`labs/<lab>/<lab>.v`: every input vector, one operating point each; a level between 10 % and 90 % of the supply is
an X and fails. An output with a `three_state` condition in the lab's definition (am_einvp_1's Z) is tied to a weak
outside driver set to 0 V and then to the supply: where the cell drives, Z must hold its level against it; with
TE = 0, Z must follow it (funcsim's docstring gives the driver's value and why).

Two things are the grader's own:

- The cell is instantiated **by port name**: the ports of the layout's `.subckt` line, in their order. The
  function check judges what the drawing does; the port order is the LVS check's (so a submission with A and TE
  in the wrong port order loses the LVS points only).
- The netlist ngspice includes is a copy with `.option rshunt=1e12`: every node has 1e12 ohm to ground. Without it,
  wiring connected to nothing left ngspice a singular matrix and no operating point: am_inv_1's
  `li_spacing_cut.stick` (a floating li1 spur) could not be simulated, nor `no_input_contact.stick` (a gate that no
  input reaches). With it, a floating gate sits at 0 V (no_input_contact: Y stays at 1.8 V with A = 1, a failure
  of the vector), and the spur changes nothing.

A sequential lab (am_latz_1, a latch) is not judged vector by vector: its function check runs the main job's
latch sequence (`amstick.verify.funcsim.check_sequence`, 19 steps of writes, holds across GATE falling with D
changing, two 100 ms holds, reads against the weak driver at both levels and releases; docs/signoff.md, "The
sequential cell") at tt, each step's Z against what the lab's Verilog model gives on the same bitline in Icarus.
A failing step is named on the sheet with its inputs, the driver's level, Z's volts and the model's value.

A lab without a Verilog model, or ngspice or Icarus Verilog missing, makes the function check an error: no points,
and the sheet lists it under "Checks that could not run".

### The wrong answers and what each loses

Each case of `tests/cases/<lab>/` states in `expected.json` which checks it loses and why; tests/test_grade.py
grades every case and fails when a case loses other checks, unless the case is a listed miss (`listed_misses` in
the same file, with the reason).

Scores from the run of `AMSTICK_BUILD=/tmp/wrong-build/run8 .venv/bin/python -m pytest -q -p no:cacheprovider -n 3
tests/test_grade.py tests/test_damage_latz.py` (2026-12-18, 06:26 to 06:34 UTC, on commit d64850f: 108 passed; the
score sheets under the build folder's `xdist/gw*/test/grade/sheets/<lab>/`).

| lab | case | score | loses |
|---|---|---|---|
| am_inv_1 | reference.stick | 100 | nothing |
| am_inv_1 | duplicated_gate.stick | 100 | nothing |
| am_inv_1 | li_spacing_cut.stick | 80 | drc |
| am_inv_1 | no_input_contact.stick | 65 | function, lvs |
| am_inv_1 | pin_direction_inout.stick | 75 | lef, netlist |
| am_inv_1 | wrong_pullup_device.stick | 75 | lvs |
| am_einvp_1 | reference.stick | 100 | nothing |
| am_einvp_1 | reference_te_on_track.stick | 100 | nothing |
| am_einvp_1 | a_te_swapped.stick | 65 | function, lvs |
| am_einvp_1 | a_te_port_order.stick | 75 | lvs |
| am_einvp_1 | inner_node_cut.stick | 65 | function, lvs |
| am_einvp_1 | inner_node_cut_control.stick | 100 | nothing |
| am_einvp_1 | inner_node_cut_narrow_break.stick | 45 | drc, function, lvs |
| am_einvp_1 | pullup_one_device.stick | 55 | function, lvs, netlist |
| am_latz_1 | reference.stick | 100 | nothing |
| am_latz_1 | unstretched.stick | 65 | lvs, netlist |
| am_latz_1 | d_gate_swapped.stick | 65 | function, lvs |
| am_latz_1 | d_gate_port_order.stick | 75 | lvs |
| am_latz_1 | storage_contact_removed.stick | 65 | function, lvs |
| am_latz_1 | re_enables_swapped.stick | 65 | function, lvs |
| am_latz_1 | x_not_joined.stick | 65 | function, lvs |

am_einvp_1's cases:

- **reference.stick** is a copy of labs/am_einvp_1/am_einvp_1.stick, whose pin TE stands on the li1 track at
  column 5 (an li1 spur `li 4 3 5 3` from the TE pad at column 4, `pin TE 5 3 input`): full marks. (It was a
  listed miss while the lab's pin TE stood at column 4, x 0.96 um, between the li1 tracks x = 0.24 + 0.48 k.)
  **reference_te_on_track.stick** is the same drawing with its statements in another order: full marks. The
  wrong answers are made from it, so that each loses only its own checks.
- **a_te_swapped.stick**: the labels of A and TE swapped in place. netgen matches the devices and nets but fails
  pin matching ("Top level cell failed pin matching"; the sheet gives netgen's mismatches: "layout A, reference
  TE"), and the function check finds Z = !TE when A = 1. The check that judges pin placement is the template
  check; it passes, because both pins still stand on li1 track crossings. The netlist check compares pin names
  and directions, not places, and passes too.
- **a_te_port_order.stick**: A and TE at their places, but the pin statements in the order TE, A, so the ports
  come out TE A VGND VNB VPB VPWR Z. netgen matches pins by name and passes; LVS's port-order compare fails.
- **inner_node_cut.stick**: the n strip broken between MN0 and MN1, which cuts the pull-down stack's inner node:
  netgen finds 11 nets against 10, and Z is never pulled low. In the reference's columns a break is 0.19 um,
  under the diffusion spacing 0.27 um, so this case moves the A gate to column 10 (its poly contact stays on the
  track at column 9) and Z to columns 12 and 13; **inner_node_cut_control.stick** is that drawing without the
  break and scores full marks. **inner_node_cut_narrow_break.stick** is the cut in the reference's columns: it
  loses DRC (diff/tap.3, difftap.3) as well.
- **pullup_one_device.stick**: MP0 missing (the p-only gate at column 7 and its poly contact removed): two gates
  over p against three pfets in the netlist, 5 devices against 6 in LVS, and with TE = 0 and A = 0 the pull-up
  drives Z high instead of letting go.

The damage kinds "A and TE swapped" and "an inner node cut" are also tested on LVS alone, on the same stick files
(tests/test_damage_einvp.py): `test_damage_a_te_labels_swapped_fails_lvs`,
`test_damage_a_te_port_order_swapped_fails_lvs_port_order`, `test_damage_inner_node_cut_fails_lvs`, and
`test_damage_controls_pass_lvs` for the undamaged drawings.

am_latz_1's cases (tests/cases/am_latz_1/; each wrong answer is the reference's drawing with one fault, and each
file's opening comment lines say what is wrong, what it must lose and what it keeps):

- **reference.stick** is a copy of labs/am_latz_1/am_latz_1.stick (15 sites, every gate 0.225 um, n strips 0.42 um
  wide): full marks, the 19 steps of the latch sequence included.
- **unstretched.stick**: am_latz_1 drawn at 0.15 um against the 0.225 um netlist (the reference's columns and
  offsets, every gate `l 0.15`). The netlist check names each of the 18 gates ("gate at column 3 has L 0.15, no
  n device in the netlist has it"), and netgen finds the same 18 devices and 18 nets but the property
  "l circuit1: 0.15 circuit2: 0.225 (delta=40%, cutoff=1%)". Nothing else is lost: the drawing is DRC clean and
  works (the function check passes at L 0.15). The same drawing is LVS clean against the module at l = 0.15
  (tests/test_damage_latz.py).
- **d_gate_swapped.stick**: the labels of D and GATE trade places (pin D at column 5 on GATE's li1 strap, pin
  GATE at column 7 on D's poly contact), the pin statements still in the order D, GATE. netgen matches devices
  and nets but fails pin matching ("layout D, reference GATE" and "layout GATE, reference D"), and the latch
  sequence fails at steps 1, 3 and 4 (D = 0 written and read: Z = 1.80 V, the model 0) and 15 and 16 (the held
  1 read: Z = 0.00 and 0.05 V). Both pins stand on li1 track crossings and the netlist check compares names and
  directions, not places, so only lvs and function are lost: the issue's "D and GATE swapped" as the grader
  sees it.
- **d_gate_port_order.stick**: D and GATE at their places, the pin statements in the order GATE, D: the ports
  come out GATE D RE VGND VNB VPB VPWR Z and only LVS's port-order compare fails (netgen matches by name; the
  function check instantiates the cell by port name and passes).
- **storage_contact_removed.stick**: the storage inverter's output contact on the n strip removed (`ct n 17+0.02`,
  the only contact of MN4's drain; the li1 strap from n to p stays, over diffusion without a contact). MN4's
  drain becomes a net of its own (19 nets against 18) and nothing pulls Q low: a stored 0 is lost once GATE
  falls (steps 4, 5, 9 and 10: Z 1.70 to 1.80 V where the model gives 0). The netlist check counts gates,
  not contacts, and passes.
- **re_enables_swapped.stick**: the output stage's enable gates exchanged, the n-only gate drawn at column 20
  (on RE_B's contact) and the p-only gate at column 23 (on RE's). 18 devices and 18 nets, but MN8's gate on
  RE_B and MP8's on RE: netgen does not match, and Z drives while RE = 0 and lets go while RE = 1 (12 of the
  19 steps fail). The device counts and lengths are the reference's, so the netlist check passes.
- **x_not_joined.stick**: the met1 at column 15 stops at the storage inverter's contact on track 3 instead of
  going on to track 7, so X is two nets (19 against 18): the n drains with the storage inverter's gate, the
  p drains with the output stage's gate. Nothing pulls the output stage's gate low: a written 1 does not reach
  Z (step 2: Z = 0.00 V), and at steps 9, 15 and 16 the held values read between 10 % and 90 % of the supply
  (0.25 V to 1.31 V).

The damage kinds "one device's L past netgen's tolerance", "two ports swapped" and "drawn at 0.15 um" are also
tested on LVS alone (tests/test_damage_latz.py, amstick.signoff.lvs on the reference's and the unstretched
drawing's LVS netlists): the kit's netgen setup compares L with `tolerance {w 0.01} {l 0.01}` (1 % of the
difference over the mean; the test reads it off the setup's block that lists nfet_01v8 and pfet_01v8_hvt), so
the storage inverter's nfet and pfet (XMN4, XMP4) in a copy of the CDL at 0.22725 / 0.222772 um (0.995 %
above / below 0.225) pass and at 0.227273 / 0.22275 um (1.005 %) fail with "Property errors were found" and
nothing else, as one nfet of the extracted netlist does at 0.22725 and 0.227273; D and GATE swapped in the `.subckt`
line, on the layout side and on the CDL side, pass netgen alone and fail by the port-order compare alone; the
unstretched drawing is LVS clean against `python -m amstick.formats.cdl labs/am_latz_1/am_latz_1.py OUT.cdl
--length 0.15` (run in the Hdl21 venv; the test also checks that this export is the committed CDL with every
`l=0.225` made `l=0.15` and its stated-length line) and fails against the committed 0.225 um CDL on the L
property alone.

## A row: `python -m amstick.grade.rows ROWFILE [--out DIR]`

A row file names cells of the library (labs/, `amstick.cells`) left to right; they are placed by abutment in one
row, each drawn from its lab's stick file. It is UTF-8 text, one statement a line; `#` starts a comment.

| statement | meaning |
|---|---|
| `row NAME` | first statement: the row's name (ASCII letters, digits and `_`, at most 64; not a cell's name) |
| `place CELL [N]` | CELL, or N of them side by side, at the right end of the row |

Limits, by count, each checked on the line that breaks it (`amstick.grade.rows`): at most 16 KiB in the file
(`MAX_BYTES`), 400 characters in a line (`MAX_LINE`), 64 cells in the row (`MAX_CELLS`, so N is 1 to 64) and
200 sites (96 um, `MAX_ROW_SITES`). Errors name the file and the line, e.g. `rows/x.row:3: no cell named
'nokit_cell' (cells: ...)`; line 0 is the file as a whole (`no 'row NAME' statement`, `no cell placed`, a file
over the size limit). A file that is not UTF-8 text, a missing file or an `--out` that names a file is a usage
error: one line, exit status 2, no sheet.

Example: this is tests/cases/rows/with_tap.row without its comment lines (full marks):

```
row with_tap
place am_inv_1
place am_einvp_1
place am_tap_1
place am_einvp_1
place am_inv_1
```

| check | points | needs | what it checks |
|---|---|---|---|
| parse | 10 | | the row file parses |
| layout | 10 | parse | every placed cell's layout built from its lab's stick file by Magic |
| drc | 40 | layout | Magic drc(full) on the abutted row and the kit's KLayout deck on the same row report zero, Magic's tap rules (nwell.4, LU.2, LU.3) aside |
| taps | 40 | layout | the tap policy (docs/tap-policy.md: a tap cell in the row, tap cells at most 25 um apart left edge to left edge, each row end at most 12.5 um from the nearest tap cell) and Magic drc(full)'s tap rules report zero on the row |

Magic runs once on the row; each of its errors counts in exactly one of drc and taps, so a row missing its tap
loses the tap points and keeps the DRC points when nothing else is wrong.

Cases (tests/cases/rows/expected.json), scores from the run of `AMSTICK_BUILD=/tmp/grader/build2 .venv/bin/python -m
pytest -q -p no:cacheprovider -n 3 tests/test_grade.py tests/test_rows.py tests/test_damage_einvp.py` (2026-12-18,
02:11 to 02:21 UTC; the sheets under the build folder's `xdist/gw*/test/grade/rows/`):

| case | score | loses | why |
|---|---|---|---|
| with_tap.row | 100 | nothing | the tap cell in the middle; each row end 4.8 um from it |
| missing_tap.row | 60 | taps | the same row without its tap: "no tap cell", and Magic's nwell.4 x1, LU.2 x12, LU.3 x12 |
| taps_at_policy.row | 100 | nothing | tap cells 24.96 um apart, one site under 25 um |
| taps_too_far.row | 60 | taps | tap cells 25.44 um apart, one site over 25 um; Magic's latch-up rules still pass there (their reach was measured at 29.28 um), so only the policy catches it |

`python -m amstick grade` does not take a row file yet (the command line is amstick/cli.py); until it does,
`python -m amstick.grade.rows` is the entry point, with the same exit statuses as `grade`.
