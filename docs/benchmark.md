# Benchmark: wall time and peak memory

A benchmark, not a timed test: nothing here gates CI. Use it to plan later cells against CI's limits (the spine
issue asks for `.ci/run` within 60 minutes; the workplace stops a CI run at 120).

## The whole CI run, on 8 cores and on 2

`.ci/run` on a fresh clone of main with an empty HOME and CI=true, which runs `make test`: set-up (venvs), then
pytest with pytest-xdist on every core the process may use (`-n auto --dist loadscope`). Peak memory is GNU
time's maximum resident set size: the largest single process, not a sum.

| cores | run | wall time of `.ci/run` | pytest | tests | peak memory of one process |
|---|---|---|---|---|---|
| 8 | 2026-12-18, commit f8699f1 "One Magic cell-load fragment for the extraction and LEF scripts", nothing else running but edits | 330 s | 298.6 s | 1055 passed | 544 MB |
| 2 | 2026-12-18, commit 28c0513 "corners.TYPICAL names the corner ...", `taskset -c 0,1 bash .ci/run` (pytest-xdist counts the 2 cores of the affinity mask), a benchmark run (below) on the other six cores part of the time | 797 s | 762.7 s | 1055 passed | 543 MB |

The two commits differ in no test or stage that runs long (the core count read from the affinity mask, names in
messages and the unmet list's header). The longest tests: the copied cell folder taken through every gate twice
(148 s on 8 cores, 193 s on 2), the main job on every cell (106 s, 144 s), and the routed block's setup (50 s,
60 s). On 8 cores they set the run's length; on 2 the sum of all tests does.

## Per stage of the main job, am_inv_1 with the tap and fill cells

Run: `taskset -c 2-7 python -m amstick bench` at commit 28c0513 on 2026-12-18 (six cores; the two-core CI run
above used the other two). Each stage ran in a child process of its own (earlier stages' results read from a
pickle) and runs its cells, or its corners, at once, each in a run folder of its own; peak memory is the
largest single process of the stage (the child or one of its tools), not a sum.

| stage | wall s | peak memory MB |
|---|---|---|
| netlist (Hdl21 CDL export, device check) | 1.2 | 90 |
| layout (stick file to .mag and GDS, three cells) | 0.8 | 81 |
| drc (Magic drc(full) and the KLayout deck: tap\|cell\|tap, a 2 x 3 array, mixed rows with hs cells, rows with fill) | 16.9 | 401 |
| lvs (extraction, netgen, port order) | 0.4 | 67 |
| lef | 0.4 | 67 |
| originality (XOR against the kit cells of each size) | 0.5 | 139 |
| pex (C-only extraction) | 0.3 | 67 |
| liberty (characterization at tt and ss, the corners at once) | 9.1 | 80 |
| views (Verilog, OpenSTA) | 0.2 | 33 |
| function (extracted netlist against the Verilog at tt and ss) | 7.5 | 77 |
| resim (independent benches, every entry type, tt and ss at once) | 13.8 | 228 |
| datasheet (the kit cell through the same bench) | 20.1 | 80 |
| flow (OpenROAD-flow-scripts on am_chain, then its sign-off) | 33.0 | 530 |
| all stages | 104.2 | 530 |

The earlier table (commit "Datasheet for am_inv_1 beside sky130_fd_sc_hd__inv_1", 8 cores, stages one cell at a
time) gave 174.8 s in all; the stages now run their cells and corners at once, and the DRC stage checks more rows.
