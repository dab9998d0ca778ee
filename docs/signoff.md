# Sign-off checks

## LVS, extraction and the LEF view

Four modules: `amstick.signoff.extract` (netlists from the Magic layout), `amstick.signoff.lvs` (netgen
with the kit's setup, plus a port-order compare), `amstick.signoff.lef` (the LEF view: written by Magic,
judged against the layout and the cell's definition, committed copy compared with a fresh one) and
`amstick.signoff.originality` (our cell against kit cells of its size). Every check that cannot run raises
`CheckError`: a missing tool, file or report section is a failure, never a pass.

### How the tools are run

Every Magic and netgen run of these modules goes through `amstick.tools.magic` / `amstick.tools.netgen` and
so through `amstick.tools.runner.run`: the program must be on PATH, exit with status 0, print no line that
matches the wrapper's error patterns and print the end marker `AMSTICK_DONE` (`runner.DONE_MARKER`, the
last line of each script); otherwise `CheckError` naming the program and its log. The scripts are Tcl
templates kept as files and filled by `runner.script` (the marker is the placeholder `@DONE_MARKER@`):

| template (amstick/tools/tcl/) | run by | what it does |
|---|---|---|
| `extract_lvs.tcl` | `extract.extract_lvs` | `extract all; ext2spice lvs; ext2spice -o ...` |
| `extract_pex.tcl` | `extract.extract_pex` | `extract all; ext2spice cthresh 0; subcircuit top on` |
| `lef_write.tcl` | `lef.write_lef` | `lef write ... -toplayer` |
| `netgen_lvs.tcl` | `tools.netgen.lvs` (used by `lvs.run_netgen`) | `lvs {layout cell} {cdl cell} setup report -json` |

Values (cell, folders, file names) reach the scripts through the environment, never pasted into the Tcl, so
a folder with a blank in its name stays one word. Magic's search path splits on blanks and colons: the cell
is loaded by its full path, and its folder goes first on the search path only when its name has neither.
Each netlist reaches netgen as a Tcl list `{file cell}`. The tests extract, write the LEF and run LVS from
folders named "lab folder" / "work folder".

`amstick.signoff.originality` runs no external program: it reads GDS with KLayout's Python module in the
same process.

### Extraction

- `extract_lvs(mag_dir, cell, workdir)` runs Magic in batch with the kit's magicrc (template
  `extract_lvs.tcl`): `extract path <workdir>; extract all; ext2spice lvs; ext2spice` and returns
  `<workdir>/<cell>_lvs.spice`:
  one `.subckt` with X-cards named `sky130_fd_pr__nfet_01v8` / `sky130_fd_pr__pfet_01v8_hvt`, W and L in
  um (the kit magicrc sets `ext2spice scale off`).
- `extract_pex(mag_dir, cell, workdir)` does the same extraction with `ext2spice cthresh 0` and
  `ext2spice subcircuit top on`, not in lvs mode: the same devices plus every coupling and substrate
  capacitance Magic extracts, for ngspice. **It is C-only: no wire resistance.** The R+C netlist from
  `extresist` lists each net's capacitance to substrate with its coupling capacitance already folded in
  while still listing the coupling capacitors (toolchain notes, section "Magic", item "Parasitics"), so it
  overstates C; a delay from `extract_pex` is a C-only figure and is to be labelled so.
- The cell's folder goes first on Magic's search path and `extract path` is the work folder, so no .ext
  lands beside the source .mag or beside a kit cell. The work folder may not be the layout's folder.
- A run fails when: the .mag is missing; by the runner's rule, Magic is not on PATH, exits with a status
  other than 0, does not print `AMSTICK_DONE`, or prints an error line (`extract.ERRORS`: the patterns of
  `amstick.tools.magic` plus the word "error" outside a path, e.g. "contained format error", "couldn't be
  read", and a command's usage text `The "lef" options are:` that Magic prints instead of running a command
  given a wrong option); any cell was read from a folder other than the one given (`check_read_from`: Magic
  silently loads a kit cell of the same name when a subcell is missing locally); the netlist is missing,
  has no `.subckt` for the cell, no `.ends` or no ports. An old netlist in the work folder is deleted before
  each run.
- Port order: Magic orders the `.subckt` ports by the labels' `port N` indices. `extract_*` read that order
  from the .mag (a name with two indices or an index used twice fails) and fail if the `.subckt` line
  differs from it.

### LVS

`lvs(layout_spice, cdl, cell, workdir) -> LvsResult(ok, reasons, report, log)` runs, through
`amstick.tools.netgen.lvs`,

    netgen -batch source netgen_lvs.tcl
    # lvs {layout.spice cell} {ref.cdl cell} $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl <cell>_lvs.txt -json
    # puts AMSTICK_DONE

The layout is netgen's circuit 1, the CDL circuit 2. Netgen's exit status is 0 whatever happens, and with
a missing file or a wrong cell name it writes no report. So:

- both `.subckt` headers are read before netgen runs (missing file or cell: `CheckError`); the report and
  its .json are deleted before the run; by the runner's rule a run fails without the end marker (a file
  netgen cannot read is a Tcl error that stops the script), with a status other than 0, or with an error
  line (`tools.netgen.ERRORS`: "Error ...", "cannot open", "no such file", "Cannot find cell ..."); a run
  that leaves no report, or a report without "Final result:", is a `CheckError`;
- the verdict is the text after the **last** "Final result:". It passes only on exactly
  "Circuits match uniquely." with no "Property errors were found" after it. No "Final result:" or nothing
  after it: `CheckError`. Any other verdict fails, with netgen's lines on disconnected nodes, port errors
  and per-device property differences (e.g. `w circuit1: 0.65 circuit2: 0.6434 (delta=1.02%, cutoff=1%)`)
  as reasons;
- a failed verdict also gives: the device and net counts of both sides as netgen counted them (`netgen
  counts: layout (circuit 1) 2 devices, 6 nets; reference (circuit 2) 3 devices, 7 nets`, from the
  report's last "Subcircuit summary" of the cell, else from the log's "Circuit 1 contains N devices,
  Circuit 2 contains M devices", else from the log's last "Contents of circuit 1/2" blocks of the cell,
  which netgen also prints for a cell with no devices; when none of these is there the reason says so);
  each of netgen's lines that names a line number, with the file that line
  belongs to (`... line number 6 = '...' (line 6 of the CDL (reference netlist) /path/am_inv_1.cdl)`;
  netgen says "Reading netlist file <path>" before it reads each file); and `netgen report <path>, log
  <path>`. These lines are given only when netgen's verdict fails (netgen passes a netlist with a token it
  does not read, e.g. a stray "junk" after `l=0.15`: it prints the line and matches);
- then the port order of the layout's `.subckt` line is compared with the CDL's. Netgen matches pins by
  name and does not flag two ports swapped in a `.subckt` line (the test suite runs netgen alone on such a
  swap and it reports a match, on the layout side and on the CDL side). Any difference fails and names the
  positions and ports.

The kit's netgen setup compares MOSFET W and L with `tolerance {l 0.01} {w 0.01}`: 1 % of the difference
relative to the mean of the two values. Measured on am_inv_1 by the tests (each value put in a copy of the
CDL, for the pull-down and the pull-up, W and L, above and below the drawn value): 0.77 % and 0.995 % pass;
1.005 % and 1.07 % fail with "Property errors were found". Those failing copies pass the port-order compare
and the LEF check.

### LEF

- `write_lef(mag_dir, cell, workdir)`: Magic `lef write <workdir>/<cell> -toplayer` (template
  `lef_write.tcl`; the runner's rule and the read-from check as for extraction), the kit's MACRO style
  (each pin's geometry on its top layer; the li1 rails go to OBS). Plain `lef write` folds the power
  straps into the pins; `-pinonly` and `-hide` give views unfit for placement; neither is used. The output
  must parse (below) or the call fails.
- `check_lef(lef, mag, cell, site=SITE_NAME, cls=None, cdl=None) -> LefResult(ok, reasons)` reads the LEF (only the
  statements Magic writes; any other line is a `CheckError`) and the cell's .mag, and judges:
  MACRO and FOREIGN name the cell; CLASS is CORE (CORE WELLTAP for the template's tap cell, CORE SPACER for
  its fill cell); SITE is the template's (`unit`); the .mag's FIXED_BBOX starts at 0 0, ORIGIN is 0 0 and
  SIZE equals FIXED_BBOX; the LEF pins are exactly the .mag's port labels; every pin has at least one RECT;
  every pin RECT lies wholly on layout shapes of the same layer that belong to the net carrying that pin's
  label; each pin's DIRECTION is the direction of that port in the cell's definition
  (`amstick.cells.get(cell).ports`: input INPUT, output OUTPUT, inout INOUT; OUTPUT TRISTATE is also
  taken for an output of a tri-state cell) and its USE follows the port's kind (signal SIGNAL, power POWER,
  ground GROUND; a well port POWER when its RECTs are on nwell, GROUND when on pwell, as the kit's LEFs
  give VPB and VNB); every port of the definition has a pin. A cell with no definition is judged by the
  `*.PININFO` line of `.SUBCKT cell` in the `cdl` given (I, O, B); a CDL has no port kinds, so USE is then
  not judged. No definition and no CDL, a CDL without the subcircuit or its PININFO, an unreadable
  PININFO item or a pin with two directions there: `CheckError`. Nets are traced in the .mag with the connectivity of the kit's Magic technology file (its `types`,
  `contact`, `aliases`, `connect` and `lef` sections: contacts join their residue layers, wells join their
  taps), not with Magic's extractor. The .mag is read rather than the GDS because pwell, the layer of VNB,
  is not a drawn GDS layer. A RECT off the 0.005 um grid, a LEF layer the technology does not name, a
  subcell (`use`) in the .mag or a .mag without FIXED_BBOX is a `CheckError`.
- `lef_equal(committed, regenerated)`: the two texts compared after dropping comments, blank lines and
  runs of blanks; `lef_diff` gives the unified diff.

### Tests (tests/test_extract.py, tests/test_lvs.py, tests/test_lef.py)

All run on our cells built by `gen.build_layout` into pytest's temporary folders; every damaged input is a
copy made by a function in the test (a deliberate test bug), never a switch in the product.

- The runner's rule on each tool call (tests/signoff_garble.py): a fake `magic` or `netgen` first on PATH
  in the test's folder runs the real program and then garbles its output: the end marker taken out, an
  error line ("Error: planted ...") added, or exit status 3. Each fails with `CheckError` for
  `extract_lvs`, `extract_pex`, `write_lef` and `lvs` (run_netgen), although the real program wrote its
  netlist, LEF or matching report. A fake netgen that only prints the marker (no report) and one that
  writes a report without "Final result:" fail too. Damaged copies of the templates (runner.TCL_DIR
  pointed at a copy for one test): an unknown command, a `quit` before the marker, the `ext2spice -o`
  line removed, an unknown option to `lef write`.
- Extraction: devices, ports, sizes in um; the C-only netlist has capacitors and no resistors and the same
  devices; no .ext beside the layout; a subcell only the kit has is refused and its .ext stays in the work
  folder; port indices swapped in the .mag give a swapped `.subckt` line; folders with a blank in their
  names work; missing .mag, Magic missing on PATH, a garbled .mag, a script stopped before its end marker,
  no netlist written, a stale netlist, a layout without port labels: all fail.
- LVS: the undamaged cell passes. The poly contact of A replaced by poly + li1 fails ("disconnected node:
  A"); all diffusion contacts of one node replaced by diffusion + li1 (pull-down and pull-up drain to Y,
  pull-down source to VGND, pull-up source to VPWR) fail. W and L of each device just inside and just past
  the tolerance on each side, as above. Ports swapped (A/Y, VNB/VPB) on the layout side and on the CDL side
  fail by the port-order compare alone, and netgen alone passes them. Stored netgen reports in
  tests/cases/lvs/ (match, property error, pin-matching failure) are read as they are, truncated, stripped
  of "Final result", and concatenated in both orders (the last verdict counts); two more (a report with one
  device more, the tap cell's netgen log, the log also cut before the second side) give the counts. Missing layout netlist,
  missing or empty CDL, missing netgen setup, wrong cell name, netgen missing on PATH, a stale report, one
  device too many: all fail. A reference with one device and one net more fails with both sides' counts
  (2 devices, 6 nets against 3 devices, 7 nets) and the report and log paths; a stray token on the
  pull-down's line of the layout netlist, and of the CDL, with the CDL's W past the tolerance: the reason
  with netgen's "line number N" names that file.
- Deliberate test bugs (tests/test_patches.py applies each to a copy of the package, never to the product):
  `tests/patches/lvs_ignores_property_errors.patch` takes the "Property errors" branch out of
  `netgen_verdict` (the copy passes the stored 1.02 % report the real module fails);
  `tests/patches/lvs_no_port_order.patch` takes the port-order compare out of `lvs` (the copy passes the A/Y
  swap the real module fails).
- LEF: the LEFs of am_inv_1, am_tap_1 and am_fill_1 pass. Each pin of each cell moved by one grid step
  (0.005 um) in each of the four directions fails, naming that pin alone; a pin put on another net's li1,
  into empty space, or declared on the wrong layer fails; a pin with no RECT, a missing pin, SIZE one step
  off in width or height (each way), width and height exchanged, a wrong SITE, CLASS, ORIGIN or FOREIGN
  fail. Truncated LEF, no END LIBRARY, an unknown statement, an off-grid RECT, an unknown layer, a wrong
  MACRO name, missing LEF/.mag, a GDS given instead of the .mag, a truncated .mag, no FIXED_BBOX, a missing
  technology file, Magic missing on PATH for `write_lef`: all raise. A moved pin leaves LVS passing.
- LEF DIRECTION and USE: a copy of am_inv_1's LEF with A's DIRECTION INPUT -> INOUT, Y's OUTPUT -> INOUT
  (the grader's finding), A -> OUTPUT, Y -> INPUT, VGND INOUT -> INPUT, or Y's DIRECTION line removed fails
  with that one reason; the tap's VPWR and the fill's VGND INOUT -> INPUT fail; USE changed on A, VPWR,
  VGND, VNB and VPB fails; LVS passes the layout whose LEF had Y -> INOUT (LVS knows no directions). A copy
  of am_inv_1 under a name with no definition passes by its CDL's PININFO and fails with A:B or Y:B there;
  no CDL, no PININFO, an item `Y:Q`, a pin given two directions, or a CDL without the subcircuit raise.
- `test_committed_lef_equals_regenerated` compares labs/<cell>/<cell>.lef with a fresh `write_lef`; it
  fails while those files are not committed.

Run: `AMSTICK_BUILD=/tmp/signoff/build .venv/bin/python -m pytest -q -p no:cacheprovider -n 3
tests/test_extract.py tests/test_lvs.py tests/test_lef.py tests/test_originality.py tests/test_patches.py
tests/test_physical.py`.

### Not run here

- netgen LVS of am_tap_1 and am_fill_1: netgen reports "Not checked" for a cell with no devices, so the main
  job (amstick.pipeline.physical_lvs) compares their extracted netlist with their CDL directly: no device on
  either side, the same ports in the same order. Their connection to the rails is checked by the routed
  block's LVS.
- Hierarchical layouts: `check_lef` refuses a .mag with subcells; extraction reads them but the tests use
  flat cells only.

## Three-state views (am_einvp_1): Verilog, function, OpenSTA

**Verilog.** A tri-state output is written as `bufif1 (Z, <function>, <negated three_state>)`; for am_einvp_1 that
is `bufif1 (Z, ~A, TE);`, so Z is `z` while TE = 0 (amstick/formats/verilog.py). Every path delay comes from the
committed tt Liberty at the one table point the file states (0.1 ns input transition, 0.005 pF load). A => Z keeps
two delays (rise, fall) from the combinational arc. TE => Z lists the six delays of IEEE 1364 (01, 10, 0z, z1, 1z,
z0): z1 and z0 are the three_state_enable arc's cell_rise and cell_fall; 0z and 1z the three_state_disable arc's
cell_rise and cell_fall (a disable arc's "rise" is 0 -> Z, its "fall" 1 -> Z); 01 and 10, which TE alone never
causes, repeat z1 and z0. `check_verilog` compares every number with the Liberty to 0.5 fs, then simulates in
Icarus Verilog every input vector (Z must be z when TE = 0) and, for each arc, each output transition it drives,
checking the kind of transition seen and its delay. Damaged copies that fail (tests/test_verilog.py): rise and
fall swapped; z1/z0 swapped; 0z/1z swapped; enable and disable swapped; TE's polarity inverted (`~TE` or
`bufif0`); an output that never lets go; two delays where six are due; lists of 1, 3, 4 or 12 delays; a Liberty
missing the enable or the disable arc. A delay 1 fs off fails and 0.4 fs passes.

**Function of the extracted netlist** (amstick/verify/funcsim.py). Each tri-state output is tied through 200 kOhm to
a source set first to 0 V, then to VDD, for every vector at tt and ss. With TE = 1, Z must hold its function level
(within 10 % / 90 % of VDD) against the driver at either level; with TE = 0, Z must follow the driver to within
10 % at both levels, and the Verilog model must give `z`. Why 200 kOhm (measured by the views helper on the
C-only extraction of 2026-12-18, ngspice-45, combined models, the driver at the opposite level): the pull-up stack
holds 90 % only from about 100 kOhm (tt 1.651 V, ss 1.629 V at 100 kOhm; 1.503 V / 1.455 V at 50 kOhm), and the
pull-down needs 30 kOhm at tt and 50 kOhm at ss, so a driver of some tens of kOhm would fail a sound cell. At
200 kOhm the cell gives tt 1.725 V / 0.025 V and ss 1.714 V / 0.030 V, and a released Z is within 1 uV of the
driver; the same 200 kOhm fails a released cell that keeps a path to a rail below 1.8 MOhm. Tests
(tests/test_funcsim.py): the pull-up enable gate tied to VGND fails at A = 0, TE = 0; the pull-down enable gate tied
to VPWR fails at A = 1, TE = 0; every device 100 times longer fails at TE = 1; a model without z fails; ngspice output
with a point or its values missing, or garbled, fails. The deck quotes its include paths (ngspice's `.include`
stops at a blank otherwise); a netlist in a folder with a blank in its name is a test.

**OpenSTA** (amstick/verify/sta.py, `three_state_check`, run by the main job's views stage at tt and ss) on
tests/cases/charz/am_einvp_1_bus.v, two am_einvp_1 on one bus: `report_edges` from u2/A and u2/TE must list exactly
the definition's arcs (combinational rise -> fall and fall -> rise; three-state enable rise -> Z1 and rise -> Z0;
disable fall -> 0Z and fall -> 1Z); then `report_checks` through each arc and output edge must give a path whose
delay over u2 equals the Liberty table interpolated at the printed slew and load, within 2e-5 ns. OpenSTA 3.1.0
facts found while building it: without `three_state` on Z, OpenSTA links and times with no warning but treats the
two bus drivers as parallel drivers (the A -> Z fall came out 0.0219 ns against the table's 0.0278 ns on a stand-in
Liberty) — the delay comparison catches this; a disable arc without rise_transition and fall_transition gives
Warning 1210; a Liberty without am_einvp_1 passes the am_inv_1 chain check but fails this one (`link_design
-no_black_boxes` refuses the black box).

## The sequential cell (am_latz_1): what runs, what is listed and why

am_latz_1 is the library's first sequential cell: a latch (transparent while GATE = 1, holding while GATE = 0)
whose output stage is a tri-state driver (Z drives the stored value while RE = 1, high impedance while RE = 0).
Its definition (labs/am_latz_1/am_latz_1.json) has kind `sequential`, a `latch` key `{"enable": "GATE",
"data_in": "D"}` (Liberty's latch group names), Z with function `IQ` (the stored value) and three_state `(!RE)`,
and the arcs D -> Z (combinational), GATE -> Z (rising_edge) and RE -> Z (three_state_enable and disable).
amstick.cells checks each of these rules, each with a planted definition that fails (tests/test_cells.py): a
sequential cell without its latch, a latch key on another kind, enable or data_in not a signal input or the
same pin, a sequential output function other than IQ / IQN, IQ named by a combinational cell, an edge arc from
a pin other than the latch's enable, a sequential cell with no edge arc.

**What runs** (the main job, `python -m amstick build`): netlist (the CDL against the Hdl21 export, the
definition against the CDL, the device and recipe checks), layout, drc, lvs, lef, originality, pex, views and
function, the same gates as every other cell. Its verdict needs these (`GATES_SEQUENTIAL` in
amstick/pipeline/main.py); the library's Liberty records do not count against it, since it is not in the
library.

**Verilog** (views stage). labs/am_latz_1/am_latz_1.v is a behavioural latch written from the definition alone
(`amstick.formats.verilog.sequential_text`, no Liberty read): `IQ` follows D while GATE is 1 and holds while it
is 0 (GATE neither 0 nor 1 with D differing from IQ makes IQ x), and `bufif1 (Z, IQ, RE)`. The committed file
must equal the regenerated one, compile with and without `USE_POWER_PINS`, hold no specify block, and give in
Icarus Verilog every step of the latch sequence below as the definition gives it, alone and on a bitline with a
weak driver (`check_sequential_verilog`). Models that fail (tests/test_verilog.py): transparent while GATE = 0,
an output that never lets go, the complement read, RE inverted, no storage (Z follows D), a latch that never
holds, a specify block with made-up delays; iverilog and vvp garbled.

**Function** (function stage; amstick/verify/funcsim.py `check_sequence`, which `check_function` runs for a
sequential cell, so the grader's function check of a latch lab runs it too, at tt). One transient per corner (tt
and ss) on the extracted netlist, Z tied through the funcsim weak driver (200 kOhm, `WEAK_DRIVER_OHMS`, the value
measured for am_einvp_1 above) to a source the sequence sets to 0 or VDD at each step. The 19 steps: write 0 with
the output released; read it while transparent against the driver at 1; D rises and falls while transparent
(read against the opposite driver each time); GATE falls with D at 0, then D rises while closed (hold across
GATE falling with D changing), read against the driver at 1; let go (RE = 0) with the driver at 1 and at 0; a
long hold of 0 (GATE = 0, D = 1, released); read the held 0 against the driver at 1 and at 0; write 1 released;
GATE falls, D falls while closed; a long hold of 1; read it against the driver at 0 and at 1; let go with the
driver at 0 and at 1. Each step's output is sampled at its end and must have the level (10 % / 90 % of VDD) that
the Verilog model gives on its bitline in Icarus (where the model drives: its own level, which the cell must
hold against the driver at the other level; where the model gives z: the driver's level, which the released
output must follow). The model is checked against the definition in the same run.

Settling, by count of steps (`STEP_NS`, `HOLD_STEPS`): every step lasts one step of 20 ns, the inputs ramping
over 1 ns at its start; the two long holds last 5,000,000 steps each (100 ms). ngspice runs with its largest
time step at 10 us (`TMAX_NS`), which bounds the time points at about the sequence's length over 10 us plus some
tens a step for the edges (about 20,000 for the two holds); ngspice merges breakpoints closer than 5e-5 x tmax
(0.5 ns), so the edges are 1 ns. The bitline's time constant (200 kOhm x a few fF) is about 1 ns, so one step is
over ten of them. The deck integrates by Gear (`INTEGRATION`): with ngspice's default trapezoidal rule the output
sampled in one and the same state scattered from 0.015 V to 0.051 V between decks whose steps differed only in
length (the rule rings at a node of a few fF); with Gear the same samples agree within 0.2 mV. The long hold is what catches a latch that forgets: with its feedback cut, a latch keeps its
value on the storage node's capacitance for a while. Measured on am_latz_1's CDL with the feedback stage's drains
cut from X (ngspice-45, combined models, tt, scratch runs of 2026-12-18 on this machine): X drifted from 1.93 V to
0.89 V within 10 ms (a read then gave 0.11 V / 0.32 V instead of 1.8 V) and stayed there; after 1 ms it had
only reached 0.24 V and every read was still right; with gmin 1e-18 (no simulator conductance across the
junctions) the cut latch lost a stored 0 within 100 ms instead (X 1.94 V -> 0.60 V). 100 ms is ten times the
first figure, and the check runs with ngspice's default options. A test holds the blind spot in view: the cut
latch with 1 ms holds passes at tt (tests/test_funcsim.py `test_feedback_cut_passes_a_short_hold`).

Planted cases that fail (tests/cases/funcsim/am_latz_1_faults.json, edits applied to a copy of the committed CDL
in tests/test_funcsim.py), each at tt and ss and only at the steps where its fault can show: D and GATE swapped
at the subcircuit's ports; the feedback cut (fails only at the reads after the long holds); the output stage's
enable devices tied on, so it never lets go (fails only at released steps). Wrong Verilog models fail on the sound
CDL; ngspice or vvp output with one step's value lost, or garbled, is a CheckError; the grader's function check
of the lab's D/GATE-swapped wrong answer fails at steps of the sequence. The sound latch passes on its CDL and on
its extraction at tt and ss.

Runs (2026-12-18, AMSTICK_BUILD in a scratch folder): the main job on every cell (`python -m amstick build` at
commit 5c89302, with other work of the day in the tree; 7 min 9 s wall): every gate of every cell passed,
am_latz_1 with the four listed misses below, and the unmet list rendered from that run's record equals UNMET.md.
The function stage alone after the change to Gear (`python -m amstick build --cell am_latz_1 --stage function` at
commit cabfd60, 15 s, n devices then W 0.65): on the C-only extraction, a 0 read against the driver at 1.8 V gave
Z = 0.0327 V and a 1 read against 0 V gave 1.7004 V at tt (ss: 0.0374 V and 1.6853 V), the same in every step of
one state; released, Z was within 1.4 mV of the driver's level at the end of every released step. The same stage
on the cell as committed (n devices W 0.42; commit e31f7c1, 11 s, its sequence read back with
`amstick.verify.funcsim.check_function` on that run's extraction): a 0 read gave at most 0.0516 V at tt and 0.0606 V
at ss, a 1 read at least 1.7004 V and 1.6853 V, released steps within 1.2 mV of the driver.

**What is listed, and why.** A latch's Liberty (latch group, latch and three-state arcs, setup and hold, pulse
width) is not built yet, and the views made from a Liberty cannot be built without it. So the main job records,
for am_latz_1, each of these as a listed miss naming its row of UNMET.md (`SEQUENTIAL_LISTED`): the Liberty
(`latz:liberty`; the library at tt and ss is characterized without the latch), the independent re-simulation
(`latz:resim`), the datasheet (`latz:datasheet`) and the Verilog specify block (`latz:specify`: its specify
block comes with its Liberty). A listed miss is never a pass: if its row were closed, or a sequential cell had
no row for it, the record is a failure. Setup and hold (`latz:setup-hold`), the 7 x 7 tables (`tables:7x7`), the
held-state leakage proofs (`leak:*`), the retention sweep (`snm:hold`) and the block with latches (`block:latz`)
are rows too. Each row's probe asks for the gate of that name among the cell's gates in the main job's record
with the cell passing, so a row leaves only when a run shows the view built (amstick/pipeline/unmet.py).
