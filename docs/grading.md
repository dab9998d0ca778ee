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

A lab without a Verilog model, or ngspice or Icarus Verilog missing, makes the function check an error: no points,
and the sheet lists it under "Checks that could not run".

### The wrong answers and what each loses

Each case of `tests/cases/<lab>/` states in `expected.json` which checks it loses and why; tests/test_grade.py
grades every case and fails when a case loses other checks, unless the case is a listed miss (`listed_misses` in
the same file, with the reason).

Scores from the run of `AMSTICK_BUILD=/tmp/grader/build2 .venv/bin/python -m pytest -q -p no:cacheprovider -n 3
tests/test_grade.py tests/test_rows.py tests/test_damage_einvp.py` (2026-12-18, 02:11 to 02:21 UTC, with
labs/am_einvp_1/am_einvp_1.v and amstick/verify/funcsim.py's tri-state check as they stood in the working tree
then; the score sheets under the build folder's `xdist/gw*/test/grade/sheets/`):

| lab | case | score | loses |
|---|---|---|---|
| am_inv_1 | reference.stick | 100 | nothing |
| am_inv_1 | duplicated_gate.stick | 100 | nothing |
| am_inv_1 | li_spacing_cut.stick | 80 | drc |
| am_inv_1 | no_input_contact.stick | 65 | function, lvs |
| am_inv_1 | pin_direction_inout.stick | 75 | lef, netlist |
| am_inv_1 | wrong_pullup_device.stick | 75 | lvs |
| am_einvp_1 | reference.stick | 90 | template (listed miss, below) |
| am_einvp_1 | reference_te_on_track.stick | 100 | nothing |
| am_einvp_1 | a_te_swapped.stick | 65 | function, lvs |
| am_einvp_1 | a_te_port_order.stick | 75 | lvs |
| am_einvp_1 | inner_node_cut.stick | 65 | function, lvs |
| am_einvp_1 | inner_node_cut_control.stick | 100 | nothing |
| am_einvp_1 | inner_node_cut_narrow_break.stick | 45 | drc, function, lvs |
| am_einvp_1 | pullup_one_device.stick | 55 | function, lvs, netlist |

am_einvp_1's cases:

- **reference.stick** is a copy of labs/am_einvp_1/am_einvp_1.stick. It is a listed miss: its pin TE stands at
  column 4 (x 0.96 um), between the li1 tracks (x = 0.24 + 0.48 k), so the template check fails.
  **reference_te_on_track.stick** is the same drawing with an li1 spur from the TE pad to the track at column 5
  and the pin there (`li 4 3 5 3`, `pin TE 5 3 input`): full marks. The wrong answers are made from it, so that
  each loses only its own checks.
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

Cases (tests/cases/rows/expected.json), scores from the same run as the table above (the sheets under
`xdist/gw*/test/grade/rows/`):

| case | score | loses | why |
|---|---|---|---|
| with_tap.row | 100 | nothing | the tap cell in the middle; each row end 4.8 um from it |
| missing_tap.row | 60 | taps | the same row without its tap: "no tap cell", and Magic's nwell.4 x1, LU.2 x12, LU.3 x12 |
| taps_at_policy.row | 100 | nothing | tap cells 24.96 um apart, one site under 25 um |
| taps_too_far.row | 60 | taps | tap cells 25.44 um apart, one site over 25 um; Magic's latch-up rules still pass there (their reach was measured at 29.28 um), so only the policy catches it |

`python -m amstick grade` does not take a row file yet (the command line is amstick/cli.py); until it does,
`python -m amstick.grade.rows` is the entry point, with the same exit statuses as `grade`.
