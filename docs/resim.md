# Independent re-simulation of Liberty figures (amstick/verify/resim/)

The re-simulation bench measures single points of a cell's Liberty again from the cell's SPICE
netlist with ngspice, and compares. It is written apart from the characterization step: its own
decks, its own measurement methods and its own Liberty reader, and it imports nothing from the
characterization modules (amstick.characterize) or the project's Liberty reader and writer
(amstick.formats.liberty). A figure that both agree on has been obtained twice by different means; a
figure they disagree on is a finding for one of them. From elsewhere it takes only facts, data and the process
runner: the path of the kit's model library (amstick.kit), each corner's model section, supply voltage and
temperature (amstick.corners), the cell definitions (amstick.cells: which inputs a measurement holds and at what),
`CheckError` and the file check of amstick.util, and ngspice's and OpenSTA's run rule (amstick.tools.ngspice,
amstick.tools.opensta, amstick.tools.runner); the routed block's points are passed in by the caller. `test_bench_imports_only_what_it_may_share` holds the package to that list.

## Parts

`amstick/verify/resim/` is a package; `from amstick.verify import resim` gives every name below.

| module | role |
|---|---|
| `setup.py` | the corner a bench runs (`conditions`), tolerances, bench constants |
| `results.py` | `Item`, `Result`, the allowances, the bench's own checks (`check_level`, `check_reference`, `check_ac`, `check_leak_ways`) |
| `libreader.py` | the Liberty reader and Liberty boolean expressions (`eval_bool`, `state_of`) |
| `netlist.py` | the `.subckt` reader |
| `bench.py` | deck heads, the ngspice run (`run_ngspice`), reading printed values |
| `transitions.py` | delays, transitions and internal energy: `measure_transitions`, `compare_arc`, `compare_internal_power` |
| `capacitance.py` | input capacitance: `measure_capacitance`, `compare_capacitance` |
| `leakage.py` | leakage per state: `measure_leakage`, `compare_leakage` (a floating output held at 0 and at 1) |
| `threestate.py` | three-state outputs: the drive table (`measure_drive`, `compare_three_state_attr`, `compare_function`), the enable and disable arcs and the enable pin's internal energy (`measure_three_state`, `compare_three_state`) |
| `blockpoint.py` | each combinational arc at the routed block's points against OpenSTA's figures there: `block_points`, `measure_block`, `compare_block`, `resim_block` |
| `cell.py` | one cell, every entry type: `resim_cell`, `measure_cell`, `compare_cell`, the coverage check (`compare_coverage`, `KNOWN`), the timing-group check, `cell_leakage_power` and the held figures (`compare_leakage_more`) |

The AC sweep's control lines are the template `amstick/tools/tcl/resim_cap_ac.sp`; the other decks are
written line by line from the netlist and the Liberty. OpenSTA's script for the block's points is the template
`amstick/tools/tcl/resim_sta_point.tcl`, run through amstick.tools.opensta.

## Calls

Each takes a netlist path (a file holding `.subckt <cell> ...`), a Liberty path, the cell name, a
corner (a name in amstick.corners, `tt` or `ss`, or a `corners.Corner`: it gives the section of the kit's
combined ngspice library, the supply voltage and the temperature) and a work folder (decks and logs go to
`<workdir>/<check>_<corner>/`, each ngspice process runs in `<workdir>/<check>_<corner>/run_<deck>/`).

```python
from amstick.verify import resim
r = resim.resim_arc(netlist, liberty, "am_inv_1", "A", "Y", "tt", workdir, point=(i, j))
r = resim.resim_internal_power(netlist, liberty, "am_inv_1", "A", "Y", "tt", workdir, point=(i, j))
r = resim.resim_capacitance(netlist, liberty, "am_inv_1", "A", "tt", workdir)
r = resim.resim_leakage(netlist, liberty, "am_inv_1", "tt", workdir)
r = resim.resim_block(netlist, liberty, "am_inv_1", "A", "Y", "tt", workdir, block)
r.passed, r.items, r.worst, r.failures, print(r.report())
```

`point=(i, j)` is (input-transition index, load index), 0-based, of the cell's own tables; `points=[...]`
takes several points in one ngspice session. A float position lies between grid points (1.5: midway between
index 1 and 2) and is compared with the table's bilinear value. Three-state outputs:

```python
r = resim.resim_leakage(netlist, liberty, "am_einvp_1", "tt", workdir, floating={"Z": "(!TE)"})
r = resim.resim_three_state(netlist, liberty, "am_einvp_1", "TE", "Z", "tt", workdir, points,
                            sides={1: {"A": 0}, 0: {"A": 1}}, enable_edge="rise")
d = resim.measure_drive(netlist, liberty, "am_einvp_1", "tt", workdir)
resim.compare_three_state_attr(d, liberty), resim.compare_function(d, liberty)
```

Every call returns a `Result` whose `items` are the compared figures (re-simulated value, Liberty value, allowed deviation, all SI); `passed` is true only
if there is at least one item and every item is within its allowance; `worst` is the item with the
greatest |Liberty - re-simulation| / allowed. A figure that cannot be obtained raises
`util.CheckError`, never a pass: an unknown corner, ngspice missing from PATH, ngspice exiting non-zero,
printing an error line or not printing the end marker, a `meas` that fails, a printed value missing or not
a number, an output that does not start at or settle to its rail, a missing file, cell, pin, group, table
or attribute, a Liberty line the reader cannot parse, a table that does not fit its indices.

Each `resim_*` is `measure_*()` then `compare_*()`; the measurement is kept in `Result.measurement`,
so one simulation can be judged against several Liberty files. `compare_*` refuses (CheckError) a
Liberty whose indices, thresholds, timing sense, voltage or temperature differ from those the
simulation used (the measurement keeps the corner's supply and temperature it ran at).

### One cell, every entry type (`resim_cell`)

```python
from amstick.verify.resim import resim_cell
block = resim.block_points(amstick.block.spec.read_spec())            # the routed block's points
problems = resim_cell(netlist, lib, cell, corner, workdir, points, block)   # -> list[str]; [] = every item passed
```

`netlist` holds `.subckt <cell>`, `lib` is a Liberty path, `cell` a name in amstick.cells, `corner` a name in
amstick.corners, `points` the grid points (0-based (transition, load) indices) every arc is simulated at (the main
job's RESIM_POINTS: the four corners of the 3 x 3 table and its middle), `block` the routed block's points
((input transition s, output load F) pairs; an empty list raises CheckError). It writes every deck under `workdir` and
the report of every item to `<workdir>/resim_report.txt`, and returns one line per failing item
(`"<check>: FAIL <item> ..."`). A figure it cannot obtain raises CheckError. It is `measure_cell` (every simulation)
then `compare_cell` (every judgement; the tests judge one measurement against many damaged copies). What it
covers:

| check | entries | how |
|---|---|---|
| `coverage` | every attribute and group of the cell's group | each must be one the bench compares or lists in `cell.KNOWN` with the reason it is not compared (area, max_transition, max_capacitance, names); anything else, an input pin's internal_power among them, fails |
| `timing_groups` | each output's timing groups: related_pin, timing_type | one group per arc of the definition, none other |
| `three_state`, `function` | each output's `three_state` and `function` | against the drive table (below), a measurement |
| `arc`, `internal_power` | each combinational arc | `points` and `BETWEEN` (below); other inputs held so that the arc is sensitised |
| `block_point` | each combinational arc's delays and transitions | at the block's points, against OpenSTA's figures from the Liberty under test ("Between grid points" below) |
| `three_state_arcs` | three_state_enable and three_state_disable groups, the enable pin's internal_power per `when` | "Three-state outputs" below |
| `capacitance` | each input pin | other inputs at the first state (counting order) in which the pin changes an output (am_einvp_1: TE = 1 for A, A = 0 for TE; TE with A = 1 instead reads within 0.3 % in every item, run F of "Three-state outputs", section 6) |
| `leakage`, `leakage_more` | each `when` state; `cell_leakage_power`; `amstick_leakage_held_0/1` where written | a floating output: the larger of it held at 0 and at 1 |

Side inputs come from the definition (amstick.cells), not from the Liberty under test: for a combinational arc the
first state of the other inputs (counting order) in which the output drives in both states of the pin and follows
it (am_einvp_1, A->Z: TE = 1); for an enable pin, per driven output value, the first state in which one level of
the pin lets the output go and the other drives it to that value (am_einvp_1, TE: A = 0 for Z = 1, A = 1 for
Z = 0), and which edge of the pin enables (TE: rise). An arc whose group the Liberty does not hold exactly once is
not simulated; the `timing_groups` items report it.

Between grid points: every combinational arc is also simulated at `BETWEEN` = (1, 1.5) (transition index 1, load
midway between index 1 and 2: 0.1 ns, 12.5 fF) and compared, at the arc's tolerance, with the value the Liberty
gives there by bilinear interpolation (linear in each index between the neighbouring grid values, as OpenSTA reads
a 2-D table inside its grid). Every combinational arc is also simulated at the routed block's points and compared
with the figures OpenSTA itself gives there (`block_point`; "Between grid points" below, with a position that was
run and is not in the gate).

## Simulation setup

- ngspice in batch mode, one session per call, run by `amstick.tools.ngspice.run`: one run folder per
  process (`run_<deck>/` in the work folder) with a `.spiceinit` that sets `num_threads=1`, and here also
  `ngbehavior=hsa` and `ng_nomodcheck` as the kit's spinit sets. The deck is `<tag>.cir` in the work
  folder, its output `<tag>.log`. Every deck's control block ends with `echo AMSTICK_DONE`
  (`runner.DONE_MARKER`). `amstick.tools.runner` judges the run: exit status 0, the end marker printed,
  and no line matching ngspice's error patterns (`amstick.tools.ngspice.ERRORS`) or the bench's wider
  ones (any line holding `error`, `failed`, `timestep too small`, `singular matrix`, `no convergence`,
  `unknown subckt`, `could not find` or `not found`, in any case). The values the deck printed are read
  by the bench's own parser (`name = number` lines; every wanted name present and finite).
- Models: the kit's combined library `libs.tech/combined/sky130.lib.spice` (`amstick.kit.MODEL_LIB`),
  the section the corner names; a section the library does not hold raises CheckError. The models set
  `scale=1e-6`, so W/L in the netlist are microns.
- The corner's supply voltage and temperature from amstick.corners (tt and ss: 1.8 V, 25 C). The
  Liberty's `nom_voltage` and `nom_temperature` must be these, else CheckError.
- The cell is instantiated by port name, from the `.subckt` header; only that `.subckt ... .ends`
  block of the netlist file is copied into the deck. Every port must be a Liberty pin or pg pin and
  every Liberty pin a port. pg pins are set from their `pg_type` (primary_power and nwell at the supply,
  primary_ground and pwell at 0 V); a cell without pg_pin groups gets the kit's VPWR/VPB high and
  VGND/VNB low. Every instance has its own supply, body and input sources.
- Element lines inside the cell: X (kit MOSFETs), C and R; anything else raises CheckError.

## The Liberty reader

A tokenizer (comments `/* */`, quoted strings, `\` line continuations) and a recursive reader of
groups `name (args) { ... }`, simple attributes `name : value ;` and complex attributes
`name (args) ;`. Order inside a group does not matter; templates are looked up by name anywhere in
the library group. A missing `;`, an unclosed group or comment or string (a truncated file), text
after the library group, a repeated simple attribute where one is read, or a non-number in an index
or values list raise CheckError.

Read from the library group, all required: `time_unit`, `voltage_unit`, `capacitive_load_unit`,
`leakage_power_unit`, `nom_voltage`, `nom_temperature`, and the eight thresholds
`slew_lower/upper_threshold_pct_rise/fall`, `input_threshold_pct_rise/fall`,
`output_threshold_pct_rise/fall`; `slew_derate_from_library` defaults to 1. Internal energy has no
unit of its own in Liberty: it is `capacitive_load_unit x voltage_unit^2` (pF x V^2 = pJ), as
OpenSTA's Liberty reader derives its energy scale. Tables are normalised to
[input transition][output load] from the template's `variable_1/2` (either order is read; a table
written load-first under a template that says so gives the same numbers). Indices in a table
override the template's.

## Delays and transitions (`resim_arc`)

One transient run; for each point two instances, one with a rising and one with a falling input.

- Input: a linear PWL ramp from rail to rail starting at 100 ps. Its full length is
  `transition x slew_derate / (upper - lower)` with the Liberty's slew thresholds for that input
  edge, so the part between the thresholds lasts exactly the table's input transition (20-80 %:
  a 100 ps table transition is a 166.7 ps rail-to-rail ramp). A test reads this back from the deck.
- Load: a capacitor of the table's load from the output to ground; other inputs must be given in
  `other_inputs` (am_inv_1 has none).
- Delay: from the input crossing `input_threshold_pct_<input edge>` to the output crossing
  `output_threshold_pct_<output edge>`; the output edge follows `timing_sense` (negative_unate:
  opposite; non_unate raises CheckError). Transition: between the Liberty's slew thresholds of the
  output edge, divided by `slew_derate_from_library`.
- The output must sit within 5 % of VDD of its starting rail before the edge and within 0.1 % of
  its final rail at the end of the window (2 ns + 100 kOhm x load after the ramp), else CheckError.
- Largest time step 1 ps (or 1/50 of the shortest ramp). On the stand-in at 9 points, tt, a 0.2 ps step
  moved every delay and transition by less than 0.06 % (largest 0.052 %; `.venv/bin/python tests/cases/resim/doc_figures.py`, 2026-12-18, commit 4a8863b).
- Tolerance: |Liberty - re-simulation| <= max(5 % of the re-simulated value, 2 ps). A factor of 2
  in either direction is outside it at every point. At the three test points the stand-in's rise
  values (delay and transition) exceed the fall values by 34.5 % to 222 % (`.venv/bin/python tests/cases/resim/doc_figures.py`, 2026-12-18, commit 4a8863b; more than twice
  the allowance, which test_test_points_separate_rise_from_fall checks on every run), so a rise/fall
  swap fails. A table transposed (transition and load exchanged) fails where the table is far from
  symmetric: at (2, 0) of the stand-in, whose cell_rise is 143 ps against 175 ps at (0, 2) (read from
  `tests/cases/resim/am_inv_1_standin_tt.lib`).

## Internal energy (`resim_internal_power`)

From the same kind of transient run. For each edge:

    E_internal = sum over the pg sources at VDD (VPWR and VPB) of VDD x (charge delivered over the
                 whole window) - C_load x VDD^2 / 2

Sources at 0 V carry no energy. The n-well (VPB) source is counted: the output's junction to the
n-well is charged from it on every output fall. Subtracting half the load's C x VDD^2 on both edges is
the split that static power tools assume when they add a switching energy of C x VDD^2 / 2 per
output toggle (OpenSTA's power report does); the kit's own Liberty follows it (read from
`sky130_fd_sc_hd__tt_025C_1v80.lib`, inv_1: fall_power at 0.1813 pF is -0.2942 to -0.2945 pJ over its
input transitions, and -0.1813 pF x 1.8^2 / 2 = -0.2937 pJ; printed by `.venv/bin/python tests/cases/resim/doc_figures.py`, 2026-12-18, commit 4a8863b). A Liberty that
subtracts the full C x VDD^2 from the rising edge and nothing from the falling edge, or that leaves
out the n-well source, disagrees with this bench at small loads, and is reported as failing.

Tolerance: max(15 % of |re-simulated value|, 0.1 fJ). At the stand-in's test points rise is +8.4 to
+39.3 fJ and fall -2.7 to -33 fJ (`.venv/bin/python tests/cases/resim/doc_figures.py`, 2026-12-18, commit 4a8863b), so halving, doubling and a rise/fall swap all fail (tests). Where a
fall value is within a few 0.1 fJ of zero (small loads, slow inputs on some cells) a factor of 2
cannot be seen with the 0.1 fJ floor; choose test points with |value| well above it.

## Input capacitance (`resim_capacitance`)

Not charge integration. Two measurements in one ngspice run, each compared with every capacitance
attribute the pin gives; outputs carry 5 fF in both.

1. RC delay: the pin is driven from an ideal step (1 ps edge) through 20 kOhm. The time from the
   step to the pin crossing `input_threshold_pct_<edge>` is divided by the same time for a linear
   2 fF reference capacitor behind the same resistor in the same run: C = 2 fF x t_pin / t_ref. The
   reference must come out within 1 % of R C ln(1/(1-x)), else CheckError. Rising and falling steps
   give the figures for `rise_capacitance` and `fall_capacitance`; `capacitance` is compared with
   their mean.
2. AC over bias: the pin is held by a DC source stepped from 0 V to the corner's supply in 180 steps
   (10 mV at 1.8 V; control lines in `amstick/tools/tcl/resim_cap_ac.sp`); at each bias
   an AC analysis at 1 MHz gives C(V) = -Im(I)/(2 pi f) at the pin; the mean of C(V) over the swing
   (trapezoid rule) is the quasi-static charge per volt, with the output following its DC transfer
   curve. It is one number, compared with all three attributes. A 2 fF reference capacitor on its
   own AC source must read within 1 %, and C(V) must be positive at every bias, else CheckError.
   180 steps and 720 steps gave the same value within 0.002 % on the stand-in (0.0016 %; `.venv/bin/python tests/cases/resim/doc_figures.py`, 2026-12-18, commit 4a8863b).

The Liberty header of the characterization step's output says its pin capacitance comes from delay
matching against an ideal capacitor through 50 kOhm; the RC item above is a method of the same kind
(different resistor and arithmetic), so the AC item is the one that is independent in kind.

Spread on the stand-in netlist (tt), fF (`.venv/bin/python tests/cases/resim/doc_figures.py`, 2026-12-18, commit 4a8863b):

| method | conditions | rise | fall |
|---|---|---|---|
| RC (this bench) | 5k / 20k / 80k Ohm, 1 / 5 / 20 fF load | 1.86 - 2.16 | 1.70 - 1.78 |
| RC default | 20 kOhm, 5 fF | 2.01 | 1.76 |
| AC over bias | 5 fF | 2.18 | 2.18 |
| charge over the input ramp | 20 / 100 / 400 ps, 1 / 5 / 20 fF | 1.87 - 2.18 | 1.82 - 2.17 |

Charge integration under any of those conditions lies between -7 % and +23 % of the default RC
figures and between -17 % and 0 % of the AC figure (same run). Tolerances: 30 % of the re-simulated
value for the AC item, which sees one value for both edges and leaves room for that spread while still
failing a factor of 2 either way; 10 % for the RC items, which see each edge, so that rise and fall
capacitance swapped fail the fall item (test_capacitance_rise_fall_swapped_fails): they are 14 % apart in
the bench's RC figures of the stand-in, 11 % in the stand-in Liberty (same run) and 14 % in the project's
`lib/amstick__tt_025C_1v80.lib` (read from the file). On the project's Liberty (characterized by delay
matching through a resistor, from the extracted netlist) the RC items agreed within 2.3 % at tt and 1.6 %
at ss, on the C-only extraction of am_inv_1 that `AMSTICK_BUILD=<dir> .venv/bin/python -m amstick build --stage
liberty` built at commit 4a8863b (its `main/pex/am_inv_1/am_inv_1_pex.spice`, given as
`.venv/bin/python tests/cases/resim/doc_figures.py --pex <that file>`, 2026-12-18, commit 4a8863b); the stand-in Liberty
of this bench, whose capacitances come from charge integration, lies within 7.8 % (`.venv/bin/python tests/cases/resim/doc_figures.py`, 2026-12-18, commit 4a8863b).

## Leakage (`resim_leakage`)

One DC operating point per `when` state, each state in its own instance with its own sources, with
`.option gmin=1e-18 abstol=1e-15` (`LEAK_OPTIONS`; ngspice's default gmin, 1e-12 S, across a junction
at 1.8 V passes 1.8 pA, more than this cell's leakage: without the option line the stand-in's source
sums read 5.95 pW with A high and 3.45 pW with A low, against 2.71 and 0.205 pW with it; `.venv/bin/python tests/cases/resim/doc_figures.py`, 2026-12-18, commit 4a8863b) and a
`.nodeset` on every port (inputs at their
values, outputs at the value of their Liberty `function`). The output must be within 5 % of VDD of
that value, else CheckError. The `when` must select exactly one full input state.

Two sums, each compared with the Liberty's `value` for the state:

1. Sources: sum over every supply, body and input source of -V x I (power delivered). On the
   stand-in, state A, 99.7 % of it comes from the n-well (VPB) source (`.venv/bin/python tests/cases/resim/doc_figures.py`, 2026-12-18, commit 4a8863b).
2. Devices: sum over the MOSFETs of sum over the four terminals of V x (current into the terminal),
   plus V x I of any resistor. ngspice-45 reports no terminal currents for these BSIM4 devices
   (`@m...[is]`, `[ig]`, `[ib]` do not exist); the terminal currents are built from what it does
   report for instance `m.<x path>.<X name>.m<model>`: `id` (channel current), `ibd`, `ibs`
   (junctions), `isub`, `igidl`, `igisl`, `igs`, `igd`, `igcs`, `igcd`, `igb`, in the model's
   internal polarity (times +1 for n, -1 for p), following how ngspice's BSIM4 load routine loads
   them into the drain, gate, source and body (rbodymod=1: the junction currents enter the body
   through the internal body nodes). In forward mode (type x (Vd - Vs) >= 0):
   d = id + isub + igidl - igd - igcd - ibd, s = -id + igisl - ibs - igs - igcs; in reverse mode
   d = -id + igidl - ibd - igd - igcs, s = id + isub + igisl - ibs - igs - igcd; in both
   g = igs + igd + igcs + igcd + igb and b = ibd + ibs - isub - igidl - igisl - igb.
   The four sum to zero (a test draws random values for both modes).

The two sums must agree within 2 % (on the stand-in they agree within 0.02 %, also with drain and
source written the other way round, which puts the off device in reverse mode; `.venv/bin/python tests/cases/resim/doc_figures.py`, 2026-12-18, commit 4a8863b), else
CheckError: a bench that disagrees with itself gives no verdict. Tolerance against the Liberty: max(10 %
of the re-simulated value, 0.01 pW). The stand-in's two states differ by a factor of 13 (2.71 pW with A
high, 0.205 pW with A low; same run), so swapped states, doubled and halved values fail (tests).

## Three-state outputs (`threestate.py`)

Runs named below: **F** is `.venv/bin/python tests/cases/resim/tristate_figures.py --pex-einvp
/tmp/resim/build_einv/main/pex/am_einvp_1/am_einvp_1_pex.spice --pex-inv
/tmp/resim/build/main/pex/am_inv_1/am_inv_1_pex.spice` on 2026-12-18 (1 min 42 s wall, up to 3 ngspice runs at a
time; the netlists are the C-only extractions of `AMSTICK_BUILD=<dir> .venv/bin/python -m amstick build --cell
<cell> --stage pex` of commit 42472aa), judging the committed `lib/amstick__{tt,ss}_025C_1v80.lib` of commit
42472aa.

### Drive table: `three_state` and `function`

One DC operating point per full input state (all 2^n), each output held by an ideal source at 0 V in one instance
and at the supply in another (gmin 1e-18, as the leakage run). An output that passes at least 1 uA (`DRIVE_ON_I`)
into one of the two holds and under 1 nA (`DRIVE_OFF_I`) into the other drives its net, at the level the
large-current hold is not at; an output under 1 nA both ways is at high impedance; anything else raises
CheckError (undecided; a test lifts `DRIVE_ON_I` to 1 A and gets the CheckError). The Liberty's `three_state`
condition is then evaluated in every state and must be true exactly where the output was measured at high
impedance (an output with no `three_state` must never float), and its `function` must give the measured level in
every driven state. Both are comparisons of truth tables, so there is no tolerance: a missing condition, `(TE)`
for `(!TE)` and `(A)` for `(!A)` fail (tests). The currents are far from both limits (F, section 2): on
am_einvp_1 a driven output passes at least 63 uA one way (50 uA at ss) and at most 1.5 pA the other, and at high
impedance at most 1.5 pA either way.

### Enable arc (three_state_enable)

One transient for every table point and both driven values v of the output, in instances of their own:

- the other inputs held at the definition's state for v; the enable pin ramps on its enabling edge (linear, its
  slew-threshold part lasting the table's transition, as every arc of this bench);
- the output carries the table's load only; it starts at the rail opposite to v: an `.ic` line holds it there for
  the operating point, and from t = 0 it floats (held by its load) until the enable edge;
- delay from the pin's `input_threshold_pct_<edge>` to the output's `output_threshold_pct_<edge of v>`, transition
  between the output's slew thresholds divided by `slew_derate_from_library`: Liberty's cell_rise and
  rise_transition for v = 1 (Z -> 1), cell_fall and fall_transition for v = 0 (Z -> 0);
- the output must sit within 5 % of VDD of the opposite rail before the edge and within 0.1 % of its rail at the
  end of the window (2 ns + 100 kOhm x load after the ramp), else CheckError. A bench told the wrong enabling
  edge sees no output move and raises CheckError (test).

Tolerance: the arc tolerance, max(5 % of the re-simulated value, 2 ps). Against the committed Liberty (F, tt and
ss) every enable item is within 0.01 x its allowance.

### Disable arc (three_state_disable)

The output does not move when a three-state driver lets go, so a disable delay needs a definition that makes the
letting-go visible. This bench's: the output is held by an ideal source 10 % of VDD off the rail the cell drives
it to (`DIS_HOLD`; 0.18 V for a low output, 1.62 V for a high one), as another driver on the net would hold it,
so the cell drives a steady current into that source; the enable pin ramps on its disabling edge; the delay runs
from the pin's input threshold to the source's current falling to 10 % of its value before the edge
(`DIS_FRAC`). The current before the edge must be at least 1 uA (`DIS_MIN_I`) and at the end of the window
under 5 % of its value before, else CheckError. The load plays no part (the source holds the node), so the
figure is one per input transition; every load index is compared with it. Liberty's cell_rise of a disable arc
is 0 -> Z (the output was low: v = 0), its cell_fall 1 -> Z (v = 1). The characterization step
(amstick/characterize/threestate.py, commit 42472aa) states the same definition in its docstring (10 % hold,
10 % current); its deck is its own (a preset switch for the enable bench, one transient per transition for the
disable bench). A disable arc's rise_transition and fall_transition, where written, must be scalar 0, as the kit writes
them and the committed Liberty does (the output does not move, so there is no transition to measure); a table or
another value fails.

Tolerance: max(5 %, 2 ps), as every delay. Against the committed Liberty (F) every disable item is within 0.008 x
its allowance at tt and ss.

### Timing sense, timing type, related pin

The bench finds each three-state group by related_pin and timing_type and needs exactly one
three_state_enable and one three_state_disable group per enable pin and output (`three_state_arcs` and
`timing_groups` items), and the timing_sense the kit writes (read from `sky130_fd_sc_hd__tt_025C_1v80.lib`,
einvp_1): positive_unate for the enable arc of a pin that enables on its rise (the output's being driven follows
the pin), negative_unate for its disable arc (the `three_state` condition falls as the pin rises). An enable group
written as disable leaves no enable group and two disable groups; the two types exchanged put the disable group's
negative_unate on the enable group; the A->Z group with related_pin TE, or A and TE exchanged between the A->Z
and the enable group, leave the definition's groups missing and unknown ones present. All fail (tests).

### Internal energy of the enable pin

In the same transient, per point and driven value v: the enable instance's energy from the high pg sources (VPWR,
VPB) over the window minus C_load x VDD^2 / 2 (the output switched, the split of "Internal energy" above), and a
third instance with the load only, the pin ramping on its disabling edge, whose energy is taken as drawn (the
output does not move; after the edge it floats and must stay within 25 % of VDD of its level, `FLOAT_TOL`: the
edge couples onto it; at the end of the window it sat -92 to +97 mV from its rail on the kit's einvp_1 and -85 to
+128 mV on am_einvp_1 at tt and ss, F). Liberty's internal_power groups
related to the enable pin carry a `when` over the other inputs; the `when` must select the state held for one v
(CheckError otherwise), one group per v (items). In the group for v = 1, rise_power is the enable (Z -> 1) and
fall_power the disable (1 -> Z); for v = 0, rise_power is the disable (0 -> Z) and fall_power the enable
(Z -> 0), as the kit's einvp_1 writes them (its `when "!A"` rise_power grows with the load, its fall_power does
not). Tolerance: max(15 %, 0.1 fJ), as every energy. The two `when` groups exchanged fail (test). Against the
committed Liberty (F) every item is within 0.01 x its allowance.

The three-state transient's largest time step is that of the arc bench (1 ps, or 1/50 of the shortest ramp); a
0.2 ps step moved every delay and transition by at most 0.053 % and every energy by at most 0.004 % (F, section
5).

### Leakage with a floating output

In a `when` state where the definition's `three_state` condition holds, the output floats and its leakage depends
on the net it sits on. The bench measures the state twice, the output held at 0 V and at the supply by an ideal
source counted among the sources (it delivers or takes the current that crosses the cell's off devices; the
device sum sees the same current, so the two sums still agree), and compares the Liberty's value with the larger,
the project's rule (the characterization step writes the larger, with both figures as `amstick_leakage_held_0/1`,
which `leakage_more` compares with the bench's two holds). Figures (F): tt `!A&!TE` 0.3311 pW held at 0, 0.2247 pW
held at 1 (ratio 1.47); `A&!TE` 2.906 and 0.3645 pW (7.97); ss `!A&!TE` 0.1184 and 0.0768 pW (1.54), `A&!TE` 1.999
and 0.1202 pW (16.6). At the 10 % tolerance the smaller written for the larger fails in both states
(`test_test_points_separate_what_the_damages_swap` checks the two holds differ by more than twice the allowance on
every run; the min-for-max copies fail, tests). `cell_leakage_power` is compared with the mean of the measured
states (each state equally likely, as the characterization step's comment in the Liberty says).

### Kit calibration (sky130_fd_sc_hd__einvp_1)

The kit's einvp_1 (its hd spice netlist, schematic, no parasitics; same devices and topology as am_einvp_1 except
its TE inverter at W 0.42) through these benches against the kit's own tt Liberty (run F, section 1), at the corners
and middle of its 7 x 7 tables:

| entry | bench against kit Liberty |
|---|---|
| enable cell_rise | -9.4 % to +110 % (+110 % at 1.5 ns, 2.4 fF: 87.9 ps against 184.6 ps) |
| enable cell_fall | -2.0 % to -104 % (the kit writes -1.2 ps at 1.5 ns, 2.4 fF; the bench 34.1 ps) |
| enable rise / fall_transition | -33 % to -1.3 % |
| disable cell_rise (0 -> Z) | +13 % to +32 % at 10 and 122 ps transitions; -57 % at 1.5 ns |
| disable cell_fall (1 -> Z) | +10 % to +49 % |
| TE internal energy (kit read by interpolation at the bench's loads) | enable +19 % to +39 % (and +2.3 fJ and +2.0 fJ where the bench reads -0.78 and +0.10 fJ); disable +90 % to +140 % (kit 5.8 to 6.9 fJ, bench 2.4 to 3.6 fJ) |
| A->Z (the established arc bench, for scale) | -52 % to -3 % (cell_rise -27 %, rise_transition -34 % at the first point) |

Percentages are (kit - bench) / bench. At the two points with a 10 ps input transition the enable transitions
equal the A->Z bench's on the same netlist within 0.2 % (rise 67.54 and 1654 ps against 67.45 and 1654 ps; fall
22.39 and 569.0 ps against 22.39 and 569.0 ps, F) and disagree with the kit's Liberty as much as the A->Z
transitions do, so that part of the spread is the kit's Liberty against these models (the toolchain notes find the
kit's Liberty no usable reference for leakage either), not the enable bench. The disable figures follow a
definition the kit's Liberty does not state. The kit's TE energies exceed the bench's by 2.0 to 3.7 fJ on every
edge; the kit does not say what it counts. The kit calibration therefore checks the sense, type, group and table reading (all pass) and
gives the scale of the differences above; it does not confirm the disable definition or the energy split, which
rest on the reasons given with them.

## Between grid points

Two kinds of position between grid points are run on every combinational arc by `resim_cell`:

1. `BETWEEN` = (1, 1.5) (0.1 ns, 12.5 fF), compared with this package's bilinear reading of the Liberty (above).
2. The routed block's points (`blockpoint.py`, check `block_point`): every pair of an input transition and an
   output load that the block's specification gives ("The am_chain block: specification", section "Input and
   output": input transitions 0.150, 0.180 and 0.200 ns, output loads 0.008 and 0.010 pF; six points). The caller
   reads them through amstick.block.spec and passes `resim.block_points(spec)` (the package imports nothing of
   amstick.block). Each lies strictly between grid points on both indices (transition between 0.1 and 0.5 ns, load
   between 5 and 20 fF); a point outside the grid or on its edge raises CheckError. The arc bench (linear ramp, load
   capacitor, side inputs from the definition, as above) simulates the six points in one more ngspice run per arc.
   The figure compared is the one OpenSTA times the block with: per arc and per Liberty judged, one OpenSTA run
   (`amstick/tools/tcl/resim_sta_point.tcl`, through amstick.tools.opensta) reads the Liberty and a netlist of one
   instance of the cell (every signal pin on a port of its own name) and, per point, sets `set_input_transition`
   on the arc's input port and `set_load` on its output port and prints `report_dcalc -digits 6` of the arc. For
   both input edges the bench reads `Delay` (cell_rise / cell_fall) and `Slew` (rise_transition /
   fall_transition). The report must name the cell, a combinational arc of the Liberty's timing_sense, exactly
   the two edges that sense gives, one delay and one slew each (finite numbers), and the transition and load
   asked for (within the printed digits); anything else, OpenSTA missing, a non-zero exit, no `AMSTICK_DONE`, or
   any line holding "warning" or "error" raises CheckError. Tolerance: the arc's, max(5 %, 2 ps).

F, section 4 (tt): at (1, 1.5) the A arc of both cells is within 0.48 x its allowance (am_einvp_1
fall_transition +2.4 %, am_inv_1 fall_transition +3.3 %). At (0.5, 0.5) (0.06 ns, 2.75 fF, midway between the
first two values of both indices) the bilinear value misses the simulation by more than the allowance in three
entries: am_inv_1 cell_fall 34.78 ps against 38.31 ps (-9.2 %), rise_transition +6.9 %; am_einvp_1
fall_transition +6.2 %. This is the 3 x 3 grid (amstick.corners SLEWS, LOADS) read by interpolation, not a wrong
grid value; (0.5, 0.5) is not in `BETWEEN`: it stands on the unmet list (UNMET.md, find:between-grid) until the
tables' grid is finer. Adding it is one entry of `BETWEEN` in `amstick/verify/resim/cell.py`.

The block's points miss too. Run **B**: `AMSTICK_BUILD=<dir> .venv/bin/python tests/cases/resim/block_figures.py
--pex-inv <am_inv_1 netlist> --pex-einvp <am_einvp_1 netlist>` on 2026-12-18 (28 s wall, up to 3 ngspice runs at a
time), on commit 4a8863b with this check added in the working tree (not committed at the time of the run); the
netlists are the C-only extractions of `AMSTICK_BUILD=<dir> .venv/bin/python -m amstick build --cell <cell> --stage
pex` of the same tree, judged against the committed `lib/amstick__{tt,ss}_025C_1v80.lib` of 4a8863b. Per arc and
corner, over the six points, (OpenSTA - re-simulation) / re-simulation, with the items failing and the worst
|difference| / allowance:

| arc | corner | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| am_inv_1 A->Y | tt | -5.3 to -2.3 % (1 of 6 fail; 1.07 x) | -12.9 to -10.2 % (6; 2.59 x) | +5.7 to +7.1 % (6; 1.43 x) | -5.4 to -0.8 % (1; 1.08 x) |
| am_inv_1 A->Y | ss | -2.8 to -1.2 % (0; 0.56 x) | -11.5 to -8.7 % (6; 2.30 x) | +4.5 to +7.7 % (5; 1.54 x) | -3.3 to +2.6 % (0; 0.66 x) |
| am_einvp_1 A->Z | tt | -0.7 to -0.3 % (0; 0.15 x) | -10.3 to -6.4 % (6; 2.06 x) | +2.1 to +5.4 % (1; 1.08 x) | +0.0 to +4.4 % (0; 0.87 x) |
| am_einvp_1 A->Z | ss | +0.0 to +0.2 % (0; 0.03 x) | -8.7 to -4.4 % (5; 1.74 x) | +1.1 to +3.1 % (0; 0.63 x) | +3.5 to +5.6 % (3; 1.12 x) |

At 0.150 ns with 0.010 pF (the transition on `a` with the load on `y`), B: am_inv_1 tt cell_fall re-simulated
94.15 ps, OpenSTA 84.43 ps (-10.3 %, allowed +-4.707 ps), rise_transition 122.8 against 129.7 ps (+5.7 %, +-6.138
ps); ss cell_fall 106.8 against 97.49 ps (-8.7 %, +-5.339 ps); am_einvp_1 tt cell_fall 122.9 against 115.0 ps
(-6.4 %, +-6.146 ps); ss fall_transition 108.0 against 113.7 ps (+5.3 %, +-5.398 ps); every other item at that
point passes. OpenSTA's figures equal this package's bilinear reading of the same tables within 0.0005 ps at every
point (B; the report's 6 digits), so the miss is the 3 x 3 grid read by interpolation between 0.1 and 0.5 ns, not
OpenSTA's reading nor a wrong grid value. It is a finding: `block_point` fails in `resim_cell` (the call of the
main job's re-simulation gate) for both cells at both corners, and it stays on the unmet list until the tables'
grid is finer; no tolerance is widened and no point is dropped.

## Stand-in cases (tests/cases/resim/)

- `am_inv_1_standin.spice`: the inverter as the lab specifies it (nfet_01v8 W 0.65, pfet_01v8_hvt
  W 1.0, L 0.15), diffusion areas for 0.29 um source/drain strips, two lumped wiring capacitors.
  Written as text for the tests; not an extraction.
- `am_inv_1_standin_tt.lib`: a 3x3-table Liberty for it. Its timing, internal energy and leakage
  numbers were printed by this bench's own `measure_*` functions, so the stand-in passes by
  construction and shows only that reading, units, indexing and comparison work; its pin
  capacitances come from a charge-integration bench (`standin_numbers.py`), a different method from
  the one that checks them.
- `standin_numbers.py` prints the numbers again (45.7 s wall for
  `.venv/bin/python tests/cases/resim/standin_numbers.py`, 2026-12-18, commit 4a8863b, the process held to three
  cores; it printed the stand-in Liberty's
  timing, energy and leakage values digit for digit and its pin capacitances).
- `tristate_figures.py` prints every figure of "Three-state outputs" and the (1, 1.5) and (0.5, 0.5) figures of
  "Between grid points" (run F).
- `block_figures.py` prints every figure of the block's points in "Between grid points" (run B).
- `doc_figures.py` prints every figure this page quotes about the stand-in (and, with `--pex NETLIST`, the
  RC agreement of the project's Liberty at every corner); variants it needs (a 0.2 ps step, 720 AC steps,
  the default gmin) change one constant of the package in its own process only. 132 s wall without `--pex`, 124 s
  with it, up to 3 ngspice runs at a time on three cores (2026-12-18, commit 4a8863b).

## Tests (tests/test_resim.py, tests/test_resim_tristate.py)

`AMSTICK_BUILD=<dir> .venv/bin/python -m pytest -q -p no:cacheprovider -n 3 tests/test_resim.py
tests/test_resim_tristate.py`: 257 passed in 390 s (152 + 105; 2026-12-18, 3 workers held to three cores, on
commit 4a8863b with the block's points added in the working tree, not committed at the time of the run).

tests/test_resim_tristate.py builds am_einvp_1 from its stick file, extracts it (C-only, Magic) and simulates
every entry type once at tt (`measure_cell`); the committed `lib/amstick__tt_025C_1v80.lib` must pass every item
but those at the block's points (below),
and each damaged copy (a small change of the am_einvp_1 group made by the test) must fail an item of the kind
named that the committed file passes: a three_state_enable table doubled (cell_rise) and halved
(fall_transition); cell_rise and cell_fall exchanged in the disable and in the enable group; timing_sense
exchanged on the enable and on the disable group; the enable group written three_state_disable; the two types
exchanged; each TE = 0 leakage written as the smaller of its two holds; the A->Z group's related_pin written TE;
related_pin A and TE exchanged between the A->Z and the enable group; `three_state` missing and `(TE)` for
`(!TE)`; `function` `(A)`; the TE internal_power `when`s exchanged; a TE internal_power table doubled; TE
capacitance doubled; `cell_leakage_power` doubled; a held-at-0 figure halved; an internal_power group on input
pin TE and a `when` on the A->Z timing group (coverage); the disable group's scalar rise_transition written 0.02; a grid value of A->Z cell_fall that no test point reads
(index (1, 2), x 1.3), caught only by the point between grid points; a grid value of A->Z cell_rise that neither the
grid test points nor `BETWEEN` read (index (2, 1), x 1.3), caught only at the block's points (every new failure a
`block_point` item). The block's points: the committed file fails `block_point` (the finding above: every A->Z
cell_fall item fails, every cell_rise item passes) and passes every other item; `resim_cell` returns failure lines
of the block's points alone; OpenSTA's figure at each point is the table's bilinear value (this package's reader)
within the report's 6 digits; A->Z cell_rise at (2, 1), planted so that OpenSTA's value at the block point that
weighs it most lies 1.02 x the allowance above and below the simulation, fails there alone, and at 0.98 x passes;
an empty list of block points raises CheckError; OpenSTA's output garbled by a stand-in program on PATH (no end
marker, an error line, a warning line, exit status 3, a delay line dropped, a slew not a number or with no number,
a delay `nan`, another transition or load printed than asked, a point's section dropped, another cell named, an
edge missing) fails with CheckError for that reason, and passed through unchanged gives the same figures. Planted at 1.02 x its allowance above and
below the re-simulated value (fails, alone) and at 0.98 x (passes): enable cell_fall (2 ps floor) and
rise_transition, disable cell_fall and cell_rise, an enable and a disable TE energy, the TE = 0 leakage of
`A&!TE`. `resim_cell` itself fails on the committed file at the block's points alone, writes its report, and returns failure lines (no
CheckError) for a damaged copy. A bench told the wrong enabling edge, a missing held input, a floating pin that
is not an output and an undecided drive table raise CheckError, and so does ngspice's output garbled on the drive
and the three-state decks (run on the schematic CDL) by the stand-in program of the stand-in tests (no end marker,
an error line, exit status 3, a value dropped or made `nan`; passed through unchanged, the runs give their
figures). The bilinear value and the reader's new look-ups
(three_state, timing types, scalar tables, `when` groups) have tests of their own; the coverage check passes on
every logic cell of the committed file.

The stand-in tests (tests/test_resim.py): The five end-to-end runs on the stand-in (the fifth at the block's
points) are module fixtures;
damaged copies of the stand-in Liberty are judged against their measurements: cell_rise halved and
doubled, cell_rise/cell_fall swapped, transitions swapped, rise_transition doubled, min or max of rise and fall in both tables, transposed
tables, internal energy halved and swapped, capacitance doubled and halved, leakage states swapped,
doubled, and min or max in both states. One item per check (a timing entry where the 2 ps floor
governs, one where 5 % governs, a transition, two energy entries, each leakage state) is planted at
1.02 x its allowance above and below the re-simulated value (fails, alone) and at 0.98 x (passes);
each capacitance attribute is planted 2 % of the allowance past and inside the tighter of its two
items' limits on each side. Failing inputs: missing timing group, internal_power group, tables,
capacitance, leakage state, Liberty file, netlist; truncated and garbled Liberty; netlist without the
cell or without `.ends`; an extra netlist port; an unsupported element; ngspice missing from PATH;
an ngspice error (unknown device model); a failed measurement; an unknown corner; a corner whose model
section the library lacks; another nom_voltage; a corner at another supply or temperature than the
Liberty's. ngspice's output garbled by a stand-in program on PATH that runs the real ngspice and then
drops the end marker, adds an error line, exits with status 3, drops a printed value or makes one `nan`:
each fails with CheckError, and the same program passing the output unchanged passes. Every deck ends
its control block with the end marker, and every run has its own folder with `num_threads=1`. The ss
corner run against the tt stand-in fails. The reader also reads the kit's sky130_fd_sc_hd tt Liberty in
place. A test reads every module of the package for its imports and imports the package alone: nothing
of amstick.characterize or amstick.formats, and nothing of amstick outside corners, kit, tools, util, cells and
the package itself. tests/test_library.py judges the committed Liberty files with this bench at every corner, and
tests/test_datasheet.py the kit cell's bench Liberty. On the stand-in (tests/test_resim.py): the block's points
are every pair of the specification's input transitions and output loads, among them the transition on `a` with the
load on `y`; a specification without a transition or a load, and a point outside or on the edge of the grid, raise
CheckError; OpenSTA's figures are the stand-in table's bilinear values within the report's 6 digits; cell_rise at
(2, 1) x 1.3 passes the arc check at the stand-in's test points and fails at the block's points (cell_rise items
only); OpenSTA missing from PATH raises CheckError.

## Limits

- Run on am_inv_1 (one input) and am_einvp_1 (two inputs, a tri-state output). Side inputs are the first
  sensitising state of the definition; other states of the side inputs are not simulated. Internal nodes are
  not nodeset.
- Not compared (and, where they appear in a cell's group, failed by the coverage check unless `cell.KNOWN` lists
  them with a reason): input-pin internal power, per-pg-pin leakage (raises CheckError), `when`-conditioned
  internal power of a combinational arc (raises CheckError), non_unate
  arcs, conditional (`when`) timing arcs, a cell with more than one floating output in one state (CheckError).
- The netlist's `.subckt` may hold only X (kit MOSFET), C and R lines, and no port outside the
  Liberty's pins and pg pins (an extracted `VSUBS` port raises CheckError).
