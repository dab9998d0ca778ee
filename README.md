# amstick

Graded layout labs for SKY130 standard cells. Each lab pairs a reference cell with a grader that scores an attempt
at that cell. A lab is a folder `labs/<cell>/` holding the cell's Hdl21 module (`<cell>.py`, the transistor
netlist) and its reference stick diagram (`<cell>.stick`, docs/stick-format.md); amstick turns a stick file into
Magic layout on the row template of docs/template.md and runs the sign-off gates on it.

The source document is the slide set "500 fW/bit, 14 fJ/bit-access 4 kb standard-cell based sub-VT memory in
65 nm CMOS" (cited by title and section). What is not built yet is listed, with reasons, in UNMET.md.

## Two commands for a fresh machine

```sh
# main job: build every lab from source into its views, run its gates, grade every case in tests/cases
make all
# tests
make test
```

Both run `scripts/setup.sh` first: it installs the Debian packages the project calls (after `apt-get update`
where one is missing or in CI), makes `.venv` (Python 3.11: amstick, klayout, pytest, pytest-xdist) and `.venv-hdl21` (hdl21
and sky130-hdl21 7.0.0 from PyPI, where the labs' netlist modules run). The EDA tools (Magic, Netgen, KLayout,
ngspice, OpenSTA, OpenROAD-flow-scripts in `$FLOW_HOME`, Yosys, Icarus) and the sky130A kit in `$PDK_ROOT` come
with this kind of machine; setup stops with a message if one is missing. `.ci/run` runs the test command above,
then prints UNMET.md.

## Other commands

| command | what it does |
|---|---|
| `python -m amstick layout CELL` | stick file -> `build/cells/CELL/CELL.mag` and `.gds` |
| `python -m amstick grade LAB SUBMISSION.stick [--out DIR]` (`make score LAB=... SUB=...`) | score sheet `NAME.score.md` and `.json` (every check, its result and points; every check not run, with why; docs/grading.md) in DIR, or in the run's own new folder `build/grade/LAB/run-*/` (its path is printed); exit status below |
| `python -m amstick grade-row ROWFILE [--out DIR]` | score a row file (cells named left to right): Magic drc(full) and the KLayout deck on the abutted row, and the tap policy (docs/grading.md) |
| `python -m amstick grade-all` (`make grade`) | grade every case in `tests/cases/<lab>/` and `tests/cases/rows/`, compare with its `expected.json` |
| `python -m amstick build [--update]` (`make build`, `make update-views`) | rebuild every lab and run its gates; `--update` rewrites the committed views |
| `python -m amstick datasheet CELL` | one-page datasheet `labs/CELL/CELL_datasheet.md`, beside the nearest sky130_fd_sc_hd cell run through the same bench |
| `python -m amstick unmet` | print the list of unmet figures (UNMET.md is its rendering) |
| `python -m amstick latch-study [--out DIR] [--jobs N] [--reuse]` | held-state leakage of the latch candidates and of sky130_fd_sc_hd__dlxtp_1 at tt and ss (docs/latch-design.md); report.md and report.json in DIR (default `build/latch-study/`) |
| `python -m amstick bench` (`make bench`) | wall time and peak memory per stage of the main job (docs/benchmark.md) |

`grade` exits 0 whenever it wrote a score sheet, whatever the score; 2 for a usage error, with one line on stderr
and no sheet: a lab that is not in the list of cells (labs/<cell>/<cell>.json), a submission that does not exist,
is not a file or is not UTF-8 text (`not UTF-8 text at byte N`), or an `--out` that names an existing file; 1 when
it could not run at all. Each grading works in a run folder of its own and deletes nothing; the submission is
copied there as `submission.stick`, so its file name never reaches Magic, Tcl or netgen.

## Labs

| lab | kind | sites (kit's sky130_fd_sc_hs cell) | reference |
|---|---|---|---|
| am_inv_1 | inverter | 3 (inv_1: 3) | labs/am_inv_1/am_inv_1.stick |
| am_einvp_1 | tri-state inverter: Z = !A when TE = 1, high impedance when TE = 0 | 7 (einvp_1: 5; on UNMET.md with the reason) | labs/am_einvp_1/am_einvp_1.stick |
| am_latz_1 | latch with tri-state output: transparent while GATE = 1, holds while GATE = 0; Z = the stored value when RE = 1, high impedance when RE = 0 | 15 (dlxtp_1: 16; the pair dlxtp_1 + ebufn_1 that does the same job: 24) | labs/am_latz_1/am_latz_1.stick |

The kit's widths are each MACRO's SIZE in the sky130hs platform's LEF
(`$FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef`) over the 0.48 um site, read 2026-12-18:
inv_1 1.44 um, einvp_1 2.40 um, dlxtp_1 7.68 um, ebufn_1 3.84 um. am_latz_1 is 15 x 0.48 = 7.20 um by 3.33 um
(23.98 um2), against dlxtp_1's 25.57 um2 and the pair's 38.36 um2.

The tap (am_tap_1) and fill (am_fill_1) cells are physical-only. The other labs of the course are on UNMET.md.

## Layout of the repository

- `labs/<cell>/`: one folder a cell, every file named after the cell: the definition `<cell>.json` (ports with
  kind and direction, function, three_state condition, timing arcs with their types, kind, width in sites,
  nearest sky130_fd_sc_hd and sky130_fd_sc_hs cells), the sources
  (`<cell>.py`, the Hdl21 netlist; `<cell>.stick`, the reference stick diagram) and the committed views (`.cdl`,
  `.mag`, `.lef`, `.v`, `_datasheet.md`). `amstick.cells` reads these folders and is the only list of cells:
  adding a cell is adding a folder (tests/test_cell_folder.py copies am_inv_1's to a new name and takes it
  through every gate with no code edited).
- `lib/`: one Liberty file per corner for the whole library (`amstick__tt_025C_1v80.lib`,
  `amstick__ss_025C_1v80.lib`); the corners are the lines of `amstick/corners.py`.
- `amstick/`: the package, split by role (docs/architecture.md says what each part reads and writes):
  - `cells.py` (the list of cells), `kit.py` (every path in `$PDK_ROOT` and `$FLOW_HOME`), `corners.py`
    (corners, table indices, supplies), `result.py` (the one record of a gate or a graded check), `util.py`;
  - `tools/`: one runner per external program (`magic`, `netgen`, `ngspice`, `klayout`, `opensta`, `orfs`)
    on one rule (`runner.py`: exit status, the end marker `AMSTICK_DONE`, error lines, a log and a run folder
    per run, a heartbeat while a program runs); `tools/tcl/`: the Tcl scripts and deck frames, as files;
  - `formats/`: the stick parser, the CDL writer (run in the Hdl21 venv) and SPICE reader, Liberty and Verilog;
  - `layout/`: the row template, the stick-to-Magic generator, the stick-against-netlist check;
  - `signoff/`: DRC (Magic and the kit's KLayout deck, the rows and arrays), extraction, LVS, LEF, originality;
  - `characterize/`: one module per measurement (timing, capacitance, leakage, the latch's held-state leakage
    `held_leakage.py`) on one bench, and the datasheet;
  - `verify/`: the function check, the OpenSTA read check and the independent re-simulation (`resim/`, with its
    own Liberty reader and benches, on purpose);
  - `block/`: the routed test block (platform copy, spec and SDC, flow run, DEF reading, taps, the nets with more than one driver, sign-off, report);
  - `grade/`: the grader and its score sheets; `pipeline/`: the main job (`main.py`) and the unmet list
    (`unmet.py`).
- `flow/`: the OpenROAD-flow-scripts platform overlay and the test block.
- `tests/cases/`: inputs the project writes itself (wrong submissions, damaged copies); `tests/fixtures/`: files
  taken from elsewhere; `tests/patches/`: deliberate test bugs applied to copies.
- `docs/`: architecture.md, template.md (the row template and its edge rules), stick-format.md, tap-policy.md
  (with the DRC gates and the originality check), signoff.md (extraction, LVS, LEF), characterization.md,
  resim.md (the independent benches), block-spec.md (the routed block's specification), latch-design.md
  (am_latz_1's netlist chosen by measurement: the recipe checks, the candidates' held-state leakage against
  sky130_fd_sc_hd__dlxtp_1), grading.md, benchmark.md.

## What CI runs

`.ci/run` runs the README's test command (`make test`): pytest on every core (pytest-xdist, one build folder
per worker, `build/xdist/<worker>/`). Every lab is rebuilt from its stick file and Hdl21 module, and every gate
runs on that build: Magic drc(full) and the kit's KLayout deck on the cell between taps, in a flipped 2 x 3 array
and in mixed rows with the kit's sky130_fd_sc_hs cells, netgen LVS with the port-order compare, the netlist's
recipe checks (every L against the module's stated length, series chains from a rail of at most two, the VDD-GND
path count reported), the LEF check, the function of the extracted netlist at every corner (a latch: the latch
sequence, write, hold across GATE falling, read onto a bitline, let go), a fresh characterization compared with the
committed Liberty and the independent re-simulation of every Liberty entry type (the combinational and tri-state
cells: am_latz_1's Liberty is not built yet, UNMET.md), OpenSTA, the originality XOR, the routed block
(OpenROAD-flow-scripts, then Magic, KLayout and netgen on its GDS, and the tap count), the grader on every case,
and the damaged copies each gate must catch. One test runs the main job (`python -m amstick build`) on every cell
into `build/`; its record, `build/report/build.json`, is what the unmet list reads: a cell counts as built only
when every gate it needs ran and passed in that run. At its end `.ci/run` prints the unmet list rendered from
that record (and fails if it differs from UNMET.md), and the run's wall time and peak memory.

The main job prints a line as each stage starts and ends for each cell, a heartbeat while a tool runs long,
and at its end the paths of its report (`build/report/build.md` and `.json`), the GDS, the Liberty files and
the datasheets; `python -m amstick build --cell am_inv_1 --stage drc` runs one stage (and the stages it needs)
on one cell. `make all` then grades every case (`grade-all` prints each score sheet's path).
