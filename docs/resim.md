# Independent re-simulation of Liberty figures (amstick/verify/resim/)

The re-simulation bench measures single points of a cell's Liberty again from the cell's SPICE
netlist with ngspice, and compares. It is written apart from the characterization step: its own
decks, its own measurement methods and its own Liberty reader, and it imports nothing from the
characterization modules (amstick.characterize) or the project's Liberty reader and writer
(amstick.formats.liberty). A figure that both agree on has been obtained twice by different means; a
figure they disagree on is a finding for one of them. From elsewhere it takes only facts and the process
runner: the path of the kit's model library (amstick.kit), each corner's model section, supply voltage and
temperature (amstick.corners), and ngspice's run rule (amstick.tools.ngspice, amstick.tools.runner).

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
| `leakage.py` | leakage per state: `measure_leakage`, `compare_leakage` |

The AC sweep's control lines are the template `amstick/tools/tcl/resim_cap_ac.sp`; the other decks are
written line by line from the netlist and the Liberty.

## Calls

All four take a netlist path (a file holding `.subckt <cell> ...`), a Liberty path, the cell name, a
corner (a name in amstick.corners, `tt` or `ss`, or a `corners.Corner`: it gives the section of the kit's
combined ngspice library, the supply voltage and the temperature) and a work folder (decks and logs go to
`<workdir>/<check>_<corner>/`, each ngspice process runs in `<workdir>/<check>_<corner>/run_<deck>/`).

```python
from amstick.verify import resim
r = resim.resim_arc(netlist, liberty, "am_inv_1", "A", "Y", "tt", workdir, point=(i, j))
r = resim.resim_internal_power(netlist, liberty, "am_inv_1", "A", "Y", "tt", workdir, point=(i, j))
r = resim.resim_capacitance(netlist, liberty, "am_inv_1", "A", "tt", workdir)
r = resim.resim_leakage(netlist, liberty, "am_inv_1", "tt", workdir)
r.passed, r.items, r.worst, r.failures, print(r.report())
```

`point=(i, j)` is (input-transition index, load index), 0-based, of the cell's own tables; `points=[...]`
takes several points in one ngspice session. Every call returns a `Result` whose `items` are the
compared figures (re-simulated value, Liberty value, allowed deviation, all SI); `passed` is true only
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
  moved every delay and transition by less than 0.06 % (largest 0.052 %; `.venv/bin/python tests/cases/resim/doc_figures.py`, 2026-12-18).
- Tolerance: |Liberty - re-simulation| <= max(5 % of the re-simulated value, 2 ps). A factor of 2
  in either direction is outside it at every point. At the three test points the stand-in's rise
  values (delay and transition) exceed the fall values by 34.5 % to 222 % (`.venv/bin/python tests/cases/resim/doc_figures.py`, 2026-12-18; more than twice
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
input transitions, and -0.1813 pF x 1.8^2 / 2 = -0.2937 pJ; printed by `.venv/bin/python tests/cases/resim/doc_figures.py`, 2026-12-18). A Liberty that
subtracts the full C x VDD^2 from the rising edge and nothing from the falling edge, or that leaves
out the n-well source, disagrees with this bench at small loads, and is reported as failing.

Tolerance: max(15 % of |re-simulated value|, 0.1 fJ). At the stand-in's test points rise is +8.4 to
+39.3 fJ and fall -2.7 to -33 fJ (`.venv/bin/python tests/cases/resim/doc_figures.py`, 2026-12-18), so halving, doubling and a rise/fall swap all fail (tests). Where a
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
   180 steps and 720 steps gave the same value within 0.002 % on the stand-in (0.0016 %; `.venv/bin/python tests/cases/resim/doc_figures.py`, 2026-12-18).

The Liberty header of the characterization step's output says its pin capacitance comes from delay
matching against an ideal capacitor through 50 kOhm; the RC item above is a method of the same kind
(different resistor and arithmetic), so the AC item is the one that is independent in kind.

Spread on the stand-in netlist (tt), fF (`.venv/bin/python tests/cases/resim/doc_figures.py`, 2026-12-18):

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
matching through a resistor, from the extracted netlist) the RC items agreed within 2.4 % at tt and 1.7 %
at ss, on the C-only extraction of am_inv_1 that a run of `tests/test_library.py` built (its
`test/pex/am_inv_1/am_inv_1_pex.spice`, given as
`.venv/bin/python tests/cases/resim/doc_figures.py --pex <that file>`, 2026-12-18); the stand-in Liberty
of this bench, whose capacitances come from charge integration, lies within 7.8 % (`.venv/bin/python tests/cases/resim/doc_figures.py`, 2026-12-18).

## Leakage (`resim_leakage`)

One DC operating point per `when` state, each state in its own instance with its own sources, with
`.option gmin=1e-18 abstol=1e-15` (`LEAK_OPTIONS`; ngspice's default gmin, 1e-12 S, across a junction
at 1.8 V passes 1.8 pA, more than this cell's leakage: without the option line the stand-in's source
sums read 5.95 pW with A high and 3.45 pW with A low, against 2.71 and 0.205 pW with it; `.venv/bin/python tests/cases/resim/doc_figures.py`, 2026-12-18) and a
`.nodeset` on every port (inputs at their
values, outputs at the value of their Liberty `function`). The output must be within 5 % of VDD of
that value, else CheckError. The `when` must select exactly one full input state.

Two sums, each compared with the Liberty's `value` for the state:

1. Sources: sum over every supply, body and input source of -V x I (power delivered). On the
   stand-in, state A, 99.7 % of it comes from the n-well (VPB) source (`.venv/bin/python tests/cases/resim/doc_figures.py`, 2026-12-18).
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
source written the other way round, which puts the off device in reverse mode; `.venv/bin/python tests/cases/resim/doc_figures.py`, 2026-12-18), else
CheckError: a bench that disagrees with itself gives no verdict. Tolerance against the Liberty: max(10 %
of the re-simulated value, 0.01 pW). The stand-in's two states differ by a factor of 13 (2.71 pW with A
high, 0.205 pW with A low; same run), so swapped states, doubled and halved values fail (tests).

## Stand-in cases (tests/cases/resim/)

- `am_inv_1_standin.spice`: the inverter as the lab specifies it (nfet_01v8 W 0.65, pfet_01v8_hvt
  W 1.0, L 0.15), diffusion areas for 0.29 um source/drain strips, two lumped wiring capacitors.
  Written as text for the tests; not an extraction.
- `am_inv_1_standin_tt.lib`: a 3x3-table Liberty for it. Its timing, internal energy and leakage
  numbers were printed by this bench's own `measure_*` functions, so the stand-in passes by
  construction and shows only that reading, units, indexing and comparison work; its pin
  capacitances come from a charge-integration bench (`standin_numbers.py`), a different method from
  the one that checks them.
- `standin_numbers.py` prints the numbers again (21.9 s wall for
  `.venv/bin/python tests/cases/resim/standin_numbers.py`, 2026-12-18; it printed the stand-in Liberty's
  timing, energy and leakage values digit for digit and its pin capacitances).
- `doc_figures.py` prints every figure this page quotes about the stand-in (and, with `--pex NETLIST`, the
  RC agreement of the project's Liberty at every corner); variants it needs (a 0.2 ps step, 720 AC steps,
  the default gmin) change one constant of the package in its own process only. 49 s wall without
  `--pex`, 133 s with it, up to 3 ngspice runs at a time (2026-12-18).

## Tests (tests/test_resim.py)

`AMSTICK_BUILD=/tmp/resim/build .venv/bin/python -m pytest -q -p no:cacheprovider -n 3 tests/test_resim.py`:
140 passed in 78 s (2026-12-18, 3 workers). The four end-to-end runs on the stand-in are module fixtures;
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
of amstick.characterize or amstick.formats. tests/test_library.py judges the committed Liberty files with this bench at every corner, and
tests/test_datasheet.py the kit cell's bench Liberty.

## Limits

- Single-input cells are what has been run; other inputs can be held through `other_inputs`, but no
  multi-input cell has been simulated. Internal nodes are not nodeset.
- Not compared: input-pin internal power, `cell_leakage_power`, per-pg-pin leakage (raises
  CheckError), `when`-conditioned internal power (raises CheckError), scalar tables, non_unate arcs.
- The netlist's `.subckt` may hold only X (kit MOSFET), C and R lines, and no port outside the
  Liberty's pins and pg pins (an extracted `VSUBS` port raises CheckError).
