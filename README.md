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
where one is missing or in CI), makes `.venv` (Python 3.11: amstick, klayout, pytest) and `.venv-hdl21` (hdl21
and sky130-hdl21 7.0.0 from PyPI, where the labs' netlist modules run). The EDA tools (Magic, Netgen, KLayout,
ngspice, OpenSTA, OpenROAD-flow-scripts in `$FLOW_HOME`, Yosys, Icarus) and the sky130A kit in `$PDK_ROOT` come
with this kind of machine; setup stops with a message if one is missing. `.ci/run` runs the test command above,
then prints UNMET.md.

## Other commands

| command | what it does |
|---|---|
| `python -m amstick layout CELL` | stick file -> `build/cells/CELL/CELL.mag` and `.gds` |
| `python -m amstick grade LAB SUBMISSION.stick [--out DIR]` (`make score LAB=... SUB=...`) | score sheet `NAME.score.md` and `.json` (every check, its result and points; every check not run, with why) in DIR, or in the run's own new folder `build/grade/LAB/run-*/` (its path is printed); exit status below |
| `python -m amstick grade-all` (`make grade`) | grade every case in `tests/cases/<lab>/`, compare with its `expected.json` |
| `python -m amstick build [--update]` (`make build`, `make update-views`) | rebuild every lab and run its gates; `--update` rewrites the committed views |
| `python -m amstick datasheet CELL` | one-page datasheet `labs/CELL/CELL_datasheet.md`, beside the nearest sky130_fd_sc_hd cell run through the same bench |
| `python -m amstick unmet` | print the list of unmet figures (UNMET.md is its rendering) |
| `python -m amstick bench` (`make bench`) | wall time and peak memory per stage of the main job (docs/benchmark.md) |

`grade` exits 0 whenever it wrote a score sheet, whatever the score; 2 for a usage error, with one line on stderr
and no sheet: a lab that is not in the list of cells (labs/<cell>/<cell>.json), a submission that does not exist,
is not a file or is not UTF-8 text (`not UTF-8 text at byte N`), or an `--out` that names an existing file; 1 when
it could not run at all. Each grading works in a run folder of its own and deletes nothing; the submission is
copied there as `submission.stick`, so its file name never reaches Magic, Tcl or netgen.

## Layout of the repository

- `amstick/`: the package (template, stick parser, layout generator, gates, characterization, grader).
- `labs/<cell>/`: sources (`<cell>.py`, `<cell>.stick`) and committed views (`.mag`, `.lef`, `.v`, `.cdl`).
- `lib/`: one Liberty file per corner for the whole library (`amstick__tt_025C_1v80.lib`,
  `amstick__ss_025C_1v80.lib`).
- `flow/`: the OpenROAD-flow-scripts platform overlay and the test block.
- `tests/cases/`: inputs the project writes itself (wrong submissions, damaged copies); `tests/fixtures/`: files
  taken from elsewhere; `tests/patches/`: deliberate test bugs applied to copies.
- `docs/`: template.md (the row template), stick-format.md, tap-policy.md (with the DRC gates and the
  originality check), signoff.md (extraction, LVS, LEF), characterization.md, resim.md (the independent
  benches), block-spec.md (the routed block's specification), benchmark.md.

## What CI runs

`.ci/run` runs the README's test command (`make test`): every lab is rebuilt from its stick file and Hdl21
module in `build/test/`, and every gate runs on that build: Magic drc(full) and the kit's KLayout deck on the
cell between taps and in a flipped 2 x 3 array, netgen LVS with the port-order compare, the LEF check, the
function of the extracted netlist at tt and ss, a fresh characterization compared with the committed Liberty,
the independent re-simulation of every Liberty entry type, OpenSTA, the originality XOR, the routed block
(OpenROAD-flow-scripts, then Magic, KLayout and netgen on its GDS, and the tap count), the grader on every case,
and the damaged copies each gate must catch. At its end it prints UNMET.md and the run's wall time and peak
memory.
