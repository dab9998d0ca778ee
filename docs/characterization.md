# Characterization

How the Liberty files of the library (one per corner of `amstick.corners`, today `amstick__tt_025C_1v80` and
`amstick__ss_025C_1v80`) are made from our own ngspice runs, what each figure means, and how the Verilog views
and the OpenSTA read check use them.

## Program

`amstick/characterize/`, one module per role (in the spirit of CharLib's one module per measurement):

| module | role |
|---|---|
| `charz.py` | `characterize(cell, netlist, corner, workdir)`: writes the decks of one cell at one corner, runs them, returns `CellData` (amstick.formats.liberty.build_library calls it for each cell the library characterizes: the combinational and tri-state cells) |
| `spec.py` | the cell's specification (ports, inputs, functions, three_state conditions, arcs and their side inputs, area) from `amstick.cells`; Boolean functions in Liberty syntax |
| `netlist_read.py` | the strict netlist reader |
| `bench.py` | thresholds, the deck frame `amstick/tools/tcl/charz_bench.sp`, the one ngspice run (`run_ngspice`) |
| `timing.py` | delay, transition and internal energy tables of the combinational arcs |
| `threestate.py` | enable and disable delays, enable transitions, the enable pin's internal energy per state of the other inputs |
| `capacitance.py` | input pin capacitance |
| `leakage.py` | leakage per input state (an output at high impedance held at 0 and at 1) |
| `data.py` | `CellData`, the leakage summaries, the physics checks on the tables |
| `datasheet.py` | one-page datasheet beside the nearest kit cell |

Corners, table indices and supplies come from `amstick/corners.py` only, the model library from `amstick/kit.py`
only. Beside them: `amstick.formats.liberty` (writer, reader, comparison, lint), `amstick.formats.verilog`
(behavioural views), `amstick.verify.sta` (OpenSTA check), `amstick.verify.funcsim` (function of the extracted
netlist).

Every external program runs through `amstick.tools.runner` (exit status, the end marker `AMSTICK_DONE`, error
lines, log file): ngspice through `amstick.tools.ngspice.run` (characterization and the function check), OpenSTA
through `amstick.tools.opensta.run` (script `amstick/tools/tcl/sta_read_check.tcl`), iverilog and vvp through
`amstick.formats.verilog.compile_verilog` / `simulate` (the Verilog check and the function check). For each of
these runs a test puts a wrapper of the program on PATH that drops the end marker, adds an error line or exits
with status 3, and the run must fail with CheckError for that reason (`tests/charz_garble.py`; iverilog prints
no end marker, so only the other two apply to it).

## Regenerating

    make update-views        # python -m amstick build --update

The main job (amstick.pipeline) builds each cell's layout from its stick file, extracts it with Magic
(`ext2spice cthresh 0`: C-only parasitics, no resistance) and calls
`liberty.build_library(corner, out, netlists={cell: extracted netlist})` for every corner (run folders
`build/main/charz/<corner>/`, holding the decks and the ngspice logs, each ngspice run in its own
`run_<deck>/` folder); `--update` copies the result over `lib/<library name>.lib` and rewrites the Verilog views
from the tt file. There is no default netlist: characterization is always given one.
`charz.characterize("am_inv_1", path, "tt", folder)` runs one cell from any netlist.

**Netlists used for the committed files:** the C-only extraction of each logic cell's generated layout
(am_einvp_1 and am_inv_1); the Liberty header names them. The committed files were last written by
`AMSTICK_BUILD=/tmp/charz/build .venv/bin/python -m amstick build --update --stage liberty` on 2026-12-18
("the regeneration run" below; the files were last changed in commit f21552f); the figures quoted from `lib/` are
read from the committed files at commit 4a8863b. tests/test_liberty.py characterizes that extraction afresh in every test run and compares them
with the committed files (1 % or 0.5 ps), and the cells must come in the same order. The stand-in figures quoted
below and the tests of tests/test_charz.py use `tests/cases/charz/am_inv_1_standin.spice` (nfet_01v8
W 0.65 / pfet_01v8_hvt W 1.0, L 0.15 um, diffusion areas and four small capacitors that are round guesses) and
`tests/cases/charz/am_einvp_1_standin.spice` (the six devices of the lab's CDL, diffusion areas and six
capacitors that are round guesses) as fixed inputs.

**Where the figures come from.** Every measured figure below that is not a test's limit was printed by
`AMSTICK_BUILD=<dir> .venv/bin/python tests/cases/charz/doc_figures.py` on 2026-12-18 at commit 4a8863b (the
script names the section each figure belongs to); "doc_figures, 2026-12-18" below refers to that run.

## Set-up

- Models: the combined sky130 model library, `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`
  (`amstick.kit.MODEL_LIB`), the corner's section (`tt` or `ss`). The corner's voltage (1.8 V) on VPWR and VPB,
  0 V on VGND and VNB, `.temp` the corner's temperature (25). The models set `.option scale=1e-6`,
  so device W/L are in um; the netlist reader refuses a W or L outside 0.1 (0.15 for L) to 100, which catches a
  size written with a `u` suffix.
- ngspice-45 in batch mode through `amstick.tools.ngspice.run`, one process per deck, at most two at once for
  one cell (`charz.NGSPICE_WORKERS`); each deck runs in a folder of its own (`run_<deck>/` beside the deck) whose
  `.spiceinit` sets `num_threads=1` and the kit's recommended `ngbehavior=hsa` and `ng_nomodcheck`. Every deck
  is the frame `amstick/tools/tcl/charz_bench.sp` (title, `.lib`, `.include`, `.temp`, `.control`,
  `set numdgt=12`, `echo AMSTICK_DONE` last) around lines the bench writes. A run fails on a non-zero exit, a
  missing `AMSTICK_DONE`, an error line of `amstick.tools.ngspice` or, wider, any line starting "error" or
  "fatal" or holding "failed" in any case. No deck has both a `.tran` card and a `.control` run: every analysis
  is started from `.control`.
- Netlist reading is strict: one `.subckt <cell>` with the ports in the kit's order (for am_inv_1
  `A VGND VNB VPB VPWR Y`, for am_einvp_1 `A TE VGND VNB VPB VPWR Z`), X-cards of `sky130_fd_pr__nfet_01v8` /
  `sky130_fd_pr__pfet_01v8_hvt` with known parameters, C cards (a C card may end with exactly `$ **FLOATING`,
  the note Magic's ext2spice writes after a capacitor from an internal node to the substrate, as in
  am_einvp_1's extraction; ngspice reads `$` as a comment); anything else (another element, an `.option` line, a second subckt, a capacitor to a node
  no device or port touches, a port that reaches no device) is an error before any simulation runs.

## Side inputs

Every arc of a cell with several inputs is measured with the other inputs held; `amstick.characterize.spec`
derives their values from the definition (functions and `three_state` conditions), never from the cell's name:

- a combinational arc: the first vector of the other inputs (inputs in port order, 0 before 1) with the output
  enabled at both values of the related pin and the output following the related pin; its direction must be the
  arc's sense in the definition, or characterization fails. am_einvp_1's A -> Z: TE = 1. The Liberty timing
  group says so in a comment (`/* measured with TE=1 */`).
- a three_state_enable / three_state_disable arc: one measurement per level of the enabled output, each with the
  first vector of the other inputs giving that level while the related pin toggles the `three_state` condition;
  the definition's senses must match the condition (enable positive_unate when the pin enables at 1, disable the
  opposite). am_einvp_1's TE arcs: A = 0 (Z driven to 1) and A = 1 (Z driven to 0).
- pin capacitance: the other inputs of the pin's first combinational arc, else of its first three-state
  measurement: A with TE = 1, TE with A = 0.

Tests build a made-up cell whose output lets go when TE = 1 and check the values follow the condition, and that
a sense disagreeing with the condition fails.

## Tables

The indices are `amstick.corners.SLEWS` and `LOADS`, the same at every corner.

| | index_1: input transition (ns) | index_2: output load (pF) |
|---|---|---|
| delay and transition (`lu_table_template delay_3x3`) | 0.02, 0.1, 0.5 | 0.0005, 0.005, 0.02 |
| internal energy (`power_lut_template energy_3x3`) | 0.02, 0.1, 0.5 | 0.0005, 0.005, 0.02 |

Units: time 1 ns, capacitance 1 pF, voltage 1 V, current 1 mA, resistance 1 kohm, leakage power 1 nW;
internal_power values are energies in pF x V^2 = pJ. `max_capacitance` of an output is the greatest load index
(0.02 pF), `max_transition` of an input and `default_max_transition` the greatest transition index (0.5 ns).

## Timing (cell_rise, cell_fall, rise_transition, fall_transition)

- Thresholds: delay from 50 % of the input to 50 % of the output; transitions between 20 % and 80 % of the
  supply. The Liberty header carries the same numbers (`input_threshold_pct_*` / `output_threshold_pct_*` 50,
  `slew_lower_threshold_pct_*` 20, `slew_upper_threshold_pct_*` 80, `slew_derate_from_library` 1).
- Input: a linear ramp (PULSE source) whose 0-100 % time is the index transition / 0.6, so its 20-80 % time is
  the index value. Each point is one transient: the input rises at 0.5 ns, stays high 4 ns, falls, and the run
  ends 4 ns later; for a negative-unate arc the first edge gives cell_fall / fall_transition and the second
  cell_rise / rise_transition. The output load is an ideal capacitor at the output pin.
- All 9 points of an arc run in one ngspice session (`alter` of the source and the load between `tran` runs,
  `meas` after each), with a 1 ps step and 1 ps maximum step. The same deck with a 0.2 ps step moved every
  timing figure of the stand-in at tt by at most 0.29 % (0.025 ps, at the smallest fall transition, 8.573 against
  8.548 ps; doc_figures, 2026-12-18).
- Checks on each point: every measurement present and finite, no ngspice error line, and the output within 1 %
  of the expected rail before the first edge and at the end of each window (settled, right function).
- Physics checks on the tables (`charz.check_monotone`, characterization fails if any is broken): every arc
  has exactly the tables of its type, each 3 x 3; for combinational and three_state_enable arcs every delay and
  transition strictly increases with load in each row and output transitions strictly increase with input
  transition at the smallest load; for three_state_disable arcs every delay is positive and each row is equal
  along the load axis (the bench does not use the load, see below); pin capacitances positive.

## Three-state arcs (three_state_enable, three_state_disable)

am_einvp_1's output Z is written with `function : "(!A)"` and `three_state : "(!TE)"` (the definition's
condition as it is written there; the kit writes `"(TE')"`, the same function). Its timing groups: A -> Z
combinational negative_unate (measured with TE = 1, as any combinational arc above), TE -> Z three_state_enable
positive_unate and TE -> Z three_state_disable negative_unate. The rise/fall naming of the tables follows the
Liberty convention as OpenSTA reads it (its LibertyBuilder: "0Z, Z1 rise; 1Z, Z0 fall"), which is also how the
kit's einvp_1 Liberty reads physically (below):

| arc | table | holds | measured with |
|---|---|---|---|
| three_state_enable | cell_rise, rise_transition | Z from high impedance to 1 | A = 0 |
| three_state_enable | cell_fall, fall_transition | Z from high impedance to 0 | A = 1 |
| three_state_disable | cell_fall | Z from 1 to high impedance | A = 0 |
| three_state_disable | cell_rise | Z from 0 to high impedance | A = 1 |

The disable group also carries `rise_transition ("scalar") { values ("0"); }` and the same for fall, as the kit
writes them: an output going to high impedance has no transition of its own. The Liberty reader reads a table on
the built-in `scalar` template as one value and nothing else.

**Enable** (`threestate.enable_deck`, one transient per A state and table point): Z carries the load capacitor
(index_2) and nothing else. An ideal switch (1 ohm on, 1e15 ohm off) ties Z to the rail opposite to the level it
will be driven to until 0.1 ns before TE starts to ramp, then opens, so Z starts the edge from a full rail and
floats, held by the load. TE ramps to 1 at 0.5 ns (the same ramps as every arc: 0-100 % time = index / 0.6),
stays 4 ns, ramps back to 0, and the run ends 4 ns later. Delay from TE's 50 % to Z's 50 %, transition 20-80 %,
as for the combinational arcs. Checks: every value present and finite; Z within 1 % of the preset rail before
the edge and of its driven level at the end of the enable window; after the disable edge Z, left floating, still
past 80 % of its level. On the stand-in at tt the floating Z ends at most 0.139 V above the supply (case Z = 1)
and 0.106 V below ground (case Z = 0), pushed outwards by the disable edge through the devices' capacitances
(doc_figures, 2026-12-18). This is the bench the kit's numbers suggest: its enable transitions are those of
the A arc (tt, smallest transition and load: rise_transition 0.0450 ns against 0.0443 ns), so its Z too starts
from a full rail.

**Disable** (`threestate.disable_deck`, one transient per A state and input transition): Z is held by an ideal
voltage source 10 % of the supply away from the level the cell drives it to (1.62 V when A = 0, 0.18 V when
A = 1 at 1.8 V), as another driver on the shared net would hold it, so before the edge the cell drives a steady
current I0 into that source. TE ramps to 0; the disable delay is the time from TE's 50 % until the cell's output
current has fallen to 10 % of I0. Checks: every value present and finite, I0 of the sign of the level driven
(the cell drives Z), and at the end of the run (4 ns after the ramp) the current below 1 % of I0 (Z has let
go). The load plays no part (the source holds the node), so one transient serves the three load indices and the
table repeats it along index_2.

Why the current and not Z's voltage: with Z held only by its load and pulled toward the other rail by a
resistor, the delay to a 10 % move is the turn-off time plus about 0.105 x R x C of the bench itself. On the
stand-in at tt the cell drives 19.6 uA into the holding source through its pull-up stack (0.18 V from the rail:
about 9.2 kohm) and 58.2 uA through its pull-down stack (about 3.1 kohm); a resistor that lets the driven output
sit within 1 % of its rail must be about 99 times that, at least 909 kohm for the pull-up stack, and
909 kohm x 0.02 pF x ln(1/0.9) is 1.92 ns, about nine times the slowest disable delay of the same run
(200.3 ps, 1 -> Z at 0.5 ns input transition) (doc_figures, 2026-12-18; the products are arithmetic on the
measured currents). That figure would describe the bench's resistor, not the cell. The
current crossing describes the cell: when its drive has let go. The 10 % hold offset keeps the driving devices
out of saturation but conducting; the 10 % current threshold is the counterpart of the 10 % move.

What the disable tables show (the committed tt file at commit 4a8863b, one figure per input transition 0.02 / 0.1 /
0.5 ns): 1 -> Z (cell_fall) 67.79, 103.56, 218.40 ps; 0 -> Z (cell_rise) 17.55, 14.84, 39.52 ps. 1 -> Z is the slower:
TE's own inverter must raise TE_B before the PMOS stack turns off, while TE turns the NMOS stack off directly
(the kit's einvp_1, tt, smallest transition: 95.7 ps and 12.9 ps). 0 -> Z is not monotone in the input
transition (neither is the kit's), so no such check is made on disable tables.

**The kit, what was found and what was not.** The kit's sky130_fd_sc_hd__einvp_1 Liberty (tt 1.8 V) has:
`three_state : "(TE')"`; A -> Z combinational negative_unate; TE -> Z three_state_enable positive_unate with
cell_rise, cell_fall, rise_transition and fall_transition tables (7 x 7; the index_2 of these tables is the load
plus Z's own 0.001926 pF); TE -> Z three_state_disable negative_unate with cell_rise and cell_fall tables and
scalar 0 transitions; internal_power of A, and of TE with `when : "!A"` (rise_power growing with load: enable to
1; fall_power flat: 1 -> Z) and `when : "A"` (fall_power growing negative with load: enable to 0; rise_power
flat: 0 -> Z); leakage_power per state. Its disable tables hardly move along the load axis (cell_fall at the
smallest transition 0.0957091 to 0.0959150 ns over loads 0.0024 to 0.0788 pF), which says its disable bench also
let the load play (almost) no part. How the kit measured any of it is not written anywhere found. The file's head
declares user attributes with `define` and sets some (`driver_model : "ramp"`, `switching_power_split_model :
"true"`, and on some timing groups of other cells `sim_opt : "runlvl=5 accurate=1"`, simulator options), which
say the input ramps were linear and internal power split off the switching energy, but nothing on the
three-state benches; the kit folders on this machine (`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd`, `$PDK_ROOT/skywater-pdk`, which holds one
dlxtn cell) carry Liberty, SPICE, LEF, GDS and Verilog but no characterization notes; a search of the stored
public documentation, issues and pages found none either, and in a public issue on how the sky130 Liberty files
were made (fossi-foundation/ciel, issue 127) a maintainer answered that without a header naming the tool "the
provenance is unknown". Where ours differs: 3 x 3 tables on our own indices, index_2 the load alone; the disable
delay defined by the output current (the kit's definition is unknown); our disable tables exactly flat along the
load axis by construction.

## Internal power (rise_power, fall_power)

Energy drawn from VPWR and VPB (the sources at 1.8 V; VGND and VNB deliver none) over each edge's window,
`E = -(1.8 V x integral i(VPWR) + 1.8 V x integral i(VPB))`, taken from the same transients as the timing. On
both output edges `0.5 x C_load x (1.8 V)^2` is subtracted: a tool adds that much switching energy per output
edge, so internal plus switching energy over a rise and a fall equals the energy the supplies delivered. This is
the split the kit's Liberty uses (its hd inv_1 tt fall_power at 0.1813 pF is -0.2942 to -0.2945 pJ against
-0.5 x C x 1.8^2 = -0.2937 pJ; doc_figures, 2026-12-18). The falling-edge figures are therefore negative; they
are negative even at the smallest load, because as the input rises the PMOS channel and gate-source charge flow
back into VPWR. Leakage energy over a window is not subtracted: on the stand-in the greatest state leakage over
the longer window, 2.708 pW x 5.333 ns = 1.44e-8 pJ, is 1.2e-5 of the smallest energy written (0.00116 pJ;
doc_figures, 2026-12-18). No input-pin internal power is written. The re-simulation bench
(`amstick.verify.resim`) uses the same split.

The enable pin of a tri-state cell gets one `internal_power` group per three-state measurement, with `when` the
other inputs' state, as the kit's einvp_1 has them: am_einvp_1's TE with `when : "!A"` (rise_power: the enable
edge, Z from high impedance to 1; fall_power: the disable edge, 1 to high impedance) and `when : "A"`
(fall_power: enable to 0; rise_power: disable, 0 to high impedance). Both come from the enable bench's transient:
the energy drawn from VPWR and VPB over the enable window minus 0.5 x C_load x V^2 (the output switched), and over
the disable window as drawn (the output did not switch; it floats on the load). The A -> Z group has no `when`.

## Input pin capacitance (rise_capacitance, fall_capacitance, capacitance)

The other inputs sit at the values of "Side inputs" above (am_einvp_1: A with TE = 1, TE with A = 0).

Delay matching, rise and fall measured separately: an ideal 1.8 V step (1 ps edge) drives the input pin through
50 kohm while the cell's output carries 0.005 pF; the same source drives a 2 fF ideal capacitor through another
50 kohm in the same deck. The pin capacitance is `2 fF x t_pin / t_ref`, with t the time from the step's 50 %
to the node's 50 %, on the rising step (rise_capacitance) and on the falling step (fall_capacitance). The
reference delay must equal `R x C x ln 2` within 1 % or the run fails. `capacitance` is the mean of the two. A
total-charge figure would give equal rise and fall values by construction (toolchain notes, section "The kit's
Liberty against the installed models"); this method does not: on the stand-in 2.136 fF rise and 1.854 fF fall
at tt, 2.070 and 1.796 fF at ss (doc_figures, 2026-12-18). A test
(`test_pin_capacitance_sees_an_added_capacitor`) adds 10 fF from A to VGND in a copy of the netlist and must
find 10 fF more, within 0.2 fF, on both edges.

## Leakage (leakage_power per input state, cell_leakage_power)

One deck per input state, one cell instance per deck: DC operating point with `gmin=1e-18`, `abstol=1e-15`, a
`.nodeset` of each output at its function value, inputs held by DC sources. Two sums, both kept in `CellData`
and printed in a comment beside each `leakage_power` group:

- source sum (the figure written): `sum of -V x I` over every supply, body and input source: VPWR, VPB, VGND,
  VNB and each input.
- device sum: a copy of the subckt with a 0 V source in series with every device terminal (d, g, s, b);
  `sum of V x I` over every terminal of every device.

They must agree within 1 % of the larger one (and both be positive) or characterization fails. By Kirchhoff's
current law they agree up to the solver tolerance when every source is counted; what the comparison catches is a
source left out of the source sum, a sign error, or a terminal left out of the device sum (tests remove the VPB
current or the PMOS body current from real results and the run fails). It does not check the models.
On the stand-in they agree within 0.01 % in every state at both corners (largest 0.0092 %, ss, state !A;
doc_figures, 2026-12-18).

An input state in which an output is at high impedance (am_einvp_1: TE = 0) depends on what else drives the
shared net. Each such state is measured twice, the output held at 0 and at 1 by an ideal voltage source (as in
an array read by another cell), that source counted in both sums like the others. **Rule:** the Liberty
`leakage_power` value of such a state is the LARGER of the two source sums; both are written in the group as the
user attributes `amstick_leakage_held_0` and `amstick_leakage_held_1` (nW, declared at library level with
`define (..., "leakage_power", "float")`, the mechanism the kit's own Liberty uses for its user attributes;
OpenSTA reads them without a message), each measurement's sums and
currents in a comment, and the datasheet gives both. Tests give unequal figures in both orders and the entry
must be the larger (`test_leakage_entry_takes_the_larger_held_figure`).

`cell_leakage_power` is the MEAN over the input states of each state's Liberty value, each state taken as
equally likely. `CellData` also reports the measurement of GREATEST leakage (`max_leakage_state`), not written
to the Liberty.

am_einvp_1 in the committed tt file at commit 4a8863b (pW): !A&!TE 0.331 (Z held at 0) and 0.2246 (held at 1), !A&TE 2.913,
A&!TE 2.906 (held at 0) and 0.3644 (held at 1), A&TE 5.416; A&!TE with Z held at 0 is as large as a driven state
because the off PMOS stack then sees the full supply, as in am_inv_1's state A.

On the stand-in at tt: state `A` (output at 0) leaks 2.708 pW, 99.7 % of it from VPB (the PMOS body: the off
pfet_01v8_hvt's drain sits at a hard 0), state `!A` 0.205 pW, mean 1.456 pW; at ss 1.931 pW and 0.068 pW, mean
0.9993 pW (doc_figures, 2026-12-18).
The kit's Liberty leakage is not a usable reference for these (toolchain notes, same section).

## Physical-only cells

`am_tap_1` (pg_pins VGND, VPWR) and `am_fill_1` (pg_pins VGND, VNB, VPB, VPWR) are written with `area` and
`pg_pin` groups only, after the logic cells (am_einvp_1, am_inv_1: amstick.cells order, by name), in the order
of `amstick.cells.ROLES` (tap, then fill). Areas are sites x 0.48 um x 3.33 um: am_inv_1 3 sites, 4.7952 um2;
am_einvp_1 7 sites, 11.1888 um2; tap and fill 1 site, 1.5984 um2. pg_type: VPWR primary_power, VGND primary_ground, VPB nwell, VNB pwell; each signal pin has
`related_power_pin VPWR` and `related_ground_pin VGND`; `voltage_map` VPWR 1.8, VGND 0, VPB 1.8, VNB 0.

## Reading back and comparing

`liberty.parse_liberty` reads the files strictly (any text it does not understand, a missing `;`, a duplicated
simple attribute, an unclosed group or comment is an error with its line number). It is the one reader of
Liberty in the product outside the independent re-simulation (which keeps its own on purpose): the comparison
and lint below, the Verilog views, the OpenSTA check and the datasheet read through it. `liberty.compare_liberty(a, b)`
compares every figure and the structure: numbers must agree within 1 % relative; the values of timing tables
(ns) also pass when within 0.5 ps absolute. A test regenerates both corners and compares them with the
committed files in both directions. `liberty.lint_liberty` flags values OpenSTA reads without a word (a
numeric attribute that is not a number, an unknown keyword value, a table whose shape differs from its
indices, a related_pin, function or three_state naming a pin the cell lacks or not read as a function, a
scalar table holding more than one value).

### Packages tried, taken or not

- **liberty-parser (PyPI, 0.0.29): not taken.** Tried in a scratch venv (`pip install liberty-parser==0.0.29`,
  which also brought lark 1.3.1, numpy 2.4.6, sympy 1.14.0) with
  `tests/cases/charz/eval_liberty_parser.py lib/*.lib $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
  $FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib` on 2026-12-18 (the command is in the
  script's docstring; the machine was running other tests at the time). What it showed:
  - it reads our two files and the kit's hd and hs tt Liberty files exactly as our reader does: every group,
    simple attribute (numbers as floats, text) and complex attribute the same, none differing;
  - it is slower than our reader on the kit's two files;
  - it is not strict enough for a gate: of the damaged copies tests/test_liberty.py must reject, it accepts a
    missing `;` after a simple attribute and a duplicated attribute without a word (it rejects the missing `:`,
    the stray character, the unterminated string, the unbalanced parenthesis, the unclosed comment, the
    truncated file and text after the library). Our reader rejects all of them with the line number.
  So `amstick.formats.liberty` keeps its own reader; requirements.txt is unchanged.
- **rich, tqdm (progress output):** not looked at for characterization. Characterization prints no progress of
  its own; a long ngspice run gets the heartbeat line of `amstick.tools.runner`, and the main job prints a line
  as each stage starts and ends. The lead decides on progress output in the pipeline.

## Verilog views

`verilog.write_verilog(cell, lib)` writes `labs/<cell>/<cell>.v`: `assign` of the cell's function, power pins
under `USE_POWER_PINS`, and a `specify` block whose path delays `(A => Y) = (rise, fall)` are the Liberty's
cell_rise and cell_fall at one table point, by default the middle one (input transition 0.1 ns, output load
0.005 pF) of the tt library; the file states the point in a `// specify point:` line. `verilog.check_verilog`
compiles it with iverilog (with `-gspecify`, and again with `USE_POWER_PINS`), simulates every input vector
against the function, measures the simulated path delays, and compares the specify numbers with the Liberty at
the stated point within 0.5 fs (the file carries 1 fs resolution). iverilog must exit 0 and print nothing; vvp
must exit 0, print no ERROR, WARNING or FATAL line (vvp exits 0 after `$error`) and print the testbench's last
line `AMSTICK_DONE`.

## OpenSTA read check

`sta.sta_check(lib, netlist, top, folder)` fills `amstick/tools/tcl/sta_read_check.tcl` and runs
`sta -no_init -no_splash -exit script.tcl` through `amstick.tools.opensta`: read_liberty, read_verilog,
`link_design -no_black_boxes`, a 10 ns virtual clock, input transition 0.1 ns, output load 0.005 pF,
`report_checks` max and min, `puts AMSTICK_DONE`. It fails on a non-zero exit, a missing `AMSTICK_DONE`, any
line with "warning" or "error" in it, a missing report, a Liberty the parser or the lint rejects, and (with
`expect_cells`) when the max path does not pass the expected cells. The structural netlist is
`tests/cases/charz/am_inv_1_chain4.v` (four am_inv_1 in a chain). With the committed files: max-path arrival
0.188 ns (tt) and 0.223 ns (ss) (doc_figures, 2026-12-18).

Measured OpenSTA behaviour: with `-no_black_boxes`, an instance of a cell missing from the Liberty gives
"Warning 199 ... module ... not found" and leaves no linked design; the next command (create_clock) then aborts
OpenSTA (exit by SIGABRT, "No network has been linked"). `area : 4.79x52;` and `rise_capacitance : abc;` are
read without a message; an unknown `pg_type` is an error; an unknown `timing_sense`, `timing_type` or
`direction`, a bad `related_pin`, a short table row and a capacitive load unit other than ff/pf are warnings.

## Run time

On the stand-in, one cell, one ngspice run at a time (`NGSPICE_WORKERS` set to 1 in that process): in the
doc_figures run of 2026-12-18 at commit 4a8863b (four characterizations, am_inv_1 at tt, ss and tt with a 0.2 ps
step and am_einvp_1 at tt, in three processes held to three cores, the machine otherwise at a load average of 1
to 2) am_inv_1 took 41.3 s wall at tt and 41.5 s at ss (four decks per corner, each about 3.5 s of model loading
(toolchain notes) plus its analyses). am_einvp_1 has eleven decks a corner (timing, the two three-state benches,
pin capacitance, six leakage measurements); the main job's liberty stage, both cells at both corners, two ngspice
runs at a time per corner, took 99.4 s (tt) and 72.8 s (ss) in `AMSTICK_BUILD=<dir> .venv/bin/python -m amstick
build --stage liberty` on 2026-12-18 at commit 4a8863b (the process held to three cores; its regenerated files
passed the 1 % / 0.5 ps comparison with the committed ones). The tests of tests/test_charz.py,
tests/test_liberty.py and tests/test_datasheet.py, 185 of them, took 967 s wall with three workers held to three
cores (`AMSTICK_BUILD=<dir> .venv/bin/python -m pytest -q -p no:cacheprovider -n 3 tests/test_charz.py
tests/test_liberty.py tests/test_datasheet.py`, 2026-12-18, commit 4a8863b; the session's layout and extraction
fixtures included).

## Not done

- Only tt and ss at 1.8 V, 25 C; no ff corner, no other voltage or temperature.
- 3 x 3 tables; STA extrapolates outside 0.02-0.5 ns and 0.0005-0.02 pF.
- Pin capacitance at one output load, one drive strength and one state of the other inputs; no input-pin
  internal power; no `.nodeset` on internal nodes.
- Combinational arcs are measured at one side-input vector (the first that works) and written without `when`;
  several arcs per pin pair with conditions (conditional specify paths) are not written.
- Three-state: one tri-state output per related pin; leakage of a state with several outputs at high impedance
  holds them all at the same level.
