# How amstick is put together

The package is split by role; each module's docstring says what it reads and writes. This page is the map, the
rules every part keeps, and which outside packages were taken and which were not.

## The parts

| part | reads | writes |
|---|---|---|
| `amstick/cells.py` | `labs/<cell>/<cell>.json` (the definition file of each cell) | nothing: it is the only list of cells |
| `amstick/kit.py` | `$PDK_ROOT`, `$PDK`, `$FLOW_HOME` | nothing: every path into the kit and the flow |
| `amstick/corners.py` | nothing | nothing: the corners (one line each), table indices, supplies |
| `amstick/result.py` | nothing | the one record of a gate or a graded check (gate, cell, corner, status, details, log) |
| `amstick/tools/` | the scripts in `tools/tcl/` and what they name | each run's log, in a run folder of its own |
| `amstick/formats/` | stick files, Hdl21 modules (in the Hdl21 venv), SPICE/CDL, Liberty | CDL, Liberty, Verilog |
| `amstick/layout/` | the stick file, the template, the lab's CDL (read only) | `.mag` and GDS |
| `amstick/signoff/` | `.mag`, GDS, CDL, the kit's decks and kit cells | DRC, LVS, extraction and LEF results |
| `amstick/characterize/` | extracted netlists, the model library | characterization data, the datasheet |
| `amstick/verify/` | extracted netlists, Liberty, Verilog | function, STA and re-simulation results |
| `amstick/block/` | the cells' views, `flow/`, docs/block-spec.md | the routed block's run folder and report |
| `amstick/grade/` | a submission and its lab | a score sheet (Markdown and JSON) |
| `amstick/pipeline/` | all of the above | the main job's report and record, UNMET.md |

## A cell is one folder

`labs/<cell>/<cell>.json` holds, in the spirit of the kit's per-cell `definition.json`, the ports in the
subcircuit's order (name, kind: signal, power, ground or well; direction), each output's function (and a
tri-state output's `three_state` condition, in Liberty syntax), the timing arcs (related pin, pin, sense, and type:
combinational; three_state_enable / three_state_disable for the enable pin of a tri-state output; rising_edge /
falling_edge for a latch's enable pin), the cell's kind (combinational, sequential, tri-state, physical-only; a
physical-only cell's role: tap or fill; a sequential cell's `latch`: its enable and data_in pins, as Liberty's
latch group names them, with each output's function naming the stored value, IQ or IQN, and a `three_state`
condition where the output stage is a tri-state driver, as in am_latz_1), its width in
sites, the nearest sky130_fd_sc_hd cell (the datasheet's comparison) and the nearest sky130_fd_sc_hs cell (the
main job reports the cell's width beside that cell's, read from the sky130hs LEF). `amstick.cells` reads every folder; a folder without its
definition, an unknown key or a value outside its set is an error naming the file. The main job,
characterization, the Liberty writer, the datasheet, the block flow, the unmet list and the test fixtures take
their cells from it. tests/test_cell_folder.py copies am_inv_1's folder to a new name in a copy of the repository
and takes it through every gate of the main job with no code edited.

A cell counts as built on the unmet list only when the main job's record of the run (build/report/build.json)
says that every gate the cell needs ran in that run and passed (`amstick.pipeline.main.GATES_LOGIC`,
`GATES_SEQUENTIAL`, `GATES_PHYSICAL`); files alone build nothing.

What each kind goes through: a combinational or tri-state cell every gate (its Liberty, re-simulation and
datasheet included); a sequential cell the gates built for it so far (netlist, layout, DRC, LVS, LEF,
originality, extraction, its behavioural Verilog and the latch sequence of the function check), while the
library's Liberty is characterized without it and its Liberty, re-simulation, datasheet and Verilog specify
block are listed misses naming their rows of UNMET.md (docs/signoff.md, "The sequential cell"); a
physical-only cell the layout gates.

## One rule for every program

`amstick.tools.runner.run` runs every external program (Magic, netgen, ngspice, KLayout, OpenSTA, openroad, the
flow's make, iverilog, vvp, the Hdl21 export) and raises CheckError, never a pass, on: a program not on PATH, an
exit status other than the accepted ones, a line matching the program's error patterns, or a missing end marker.
The end marker is spelled one way, `AMSTICK_DONE`, alone on a line, printed last by our scripts. The kit's
KLayout DRC deck and netgen print none of ours: for the deck the report it must write stands in for it
(amstick.signoff.drc), netgen runs from a script of ours that prints it (tools/tcl/netgen_lvs.tcl). Scripts and
deck frames are files in `amstick/tools/tcl/`, filled by `runner.script` (a placeholder left unfilled, or a value
that fills nothing, is an error). ngspice runs one thread a process, each in a folder of its own.

## Outside packages

| package | taken? | why |
|---|---|---|
| pytest-xdist 3.8.0 | taken (requirements.txt) | the tests run on every core (`-n auto --dist loadscope`); each worker builds into `build/xdist/<worker>/` |
| rich, tqdm | not taken | the main job's output is a log (CI has no terminal): one line as each stage starts and ends for each cell, and a heartbeat line from the runner while a program runs longer than 30 s, need no dependency; a progress bar in a log file is noise |
| liberty-parser 0.0.29 | not taken | tried on our Liberty and the kit's hd and hs files: it reads them as our reader does, but it is about three times slower on the kit's files and accepts damaged copies our Liberty gate must reject (a missing `;`, a duplicated attribute); docs/characterization.md gives the run |

The independent re-simulation (`amstick/verify/resim/`) keeps its own Liberty reader, decks and measurements on
purpose: a bench that shared the characterization's code could not catch that code's faults. It shares only the
process runner, the kit's paths and the corners' facts.
