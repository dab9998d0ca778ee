# Benchmark: wall time and peak memory

A benchmark, not a timed test: nothing here gates CI. Use it to plan later cells against CI's limits (the spine
issue asks for `.ci/run` within 60 minutes; the workplace stops a CI run at 120).

## The whole CI run, on 8 cores and on 2

`.ci/run` on a fresh clone of main with an empty HOME and CI=true, which runs `make test`: set-up (venvs), then
pytest with pytest-xdist on every core the process may use (`-n auto --dist loadscope`). Peak memory is GNU
time's maximum resident set size: the largest single process, not a sum.

| cores | run | wall time of `.ci/run` | pytest | tests | peak memory of one process |
|---|---|---|---|---|---|
| 8 | 2026-12-18, commit 6c5e94e "test_stick: the docs' offset examples at the n strips' width 0.42", with am_latz_1 (its gates, the latch sequence at tt and ss, its wrong answers, the held-state bench tests), nothing else running | 628 s | 597.7 s | 1760 passed | 545 MB |
| 8 | 2026-12-18, commit a3693ad "test_liberty: the three-state lint cases run through the one planted-fault test", nothing else running | 822 s | 786.3 s | 1504 passed | 544 MB |
| 2 | 2026-12-18, commit e31f7c1 "docs/benchmark.md: the 8-core CI run on 6c5e94e ...", with am_latz_1, `taskset -c 0,1 bash .ci/run`, while another clean-clone CI ran on the other six cores (`taskset -c 2-7`, commit 622b0c7: 731 s, 1760 passed) | 1853 s | 1819.9 s | 1760 passed | 544 MB |
| 2 | 2026-12-18, commit 9ff1476 "resim: the three-state benches take the instance's nodes ...", `taskset -c 0,1 bash .ci/run` (pytest-xdist counts the 2 cores of the affinity mask), the per-stage benchmark below on the other six cores part of the time | 2215 s | 2161.9 s | 1504 passed | 544 MB |

The runs with am_latz_1 are shorter than those before it although they run 256 more tests: the 8-core runs had
the machine otherwise idle both times, the 2-core run on 9ff1476 shared it with the per-stage benchmark part of the
time; the difference was not looked into further. The longest tests of the 2-core run on e31f7c1: the copied cell
folder taken through every gate twice (362 s), the main job on every cell (356 s), the datasheet and Liberty
regenerated for their comparisons (93 s each). The commits a3693ad and 9ff1476 differ in no test that runs long (a3693ad folds the three-state lint cases into the one lint test). The longest tests on 2 cores: the copied cell folder taken through every gate twice
(541 s), the main job on every cell (422 s), the library regenerated for its comparison at tt (154 s), and the
datasheets regenerated (124 s). Before am_einvp_1 (commits f8699f1 and 28c0513, 1055 tests) the same runs took
330 s on 8 cores and 797 s on 2: the library-wide stages (Liberty, re-simulation, datasheet) now take both logic
cells in every test that runs them, and the new cell brought about 450 tests.

## Per stage of the main job, am_inv_1 and am_einvp_1 with the tap and fill cells

Run: `taskset -c 2-7 python -m amstick bench` at commit 9ff1476 on 2026-12-18 (six cores; a two-core CI run
used the other two at the same time). Each stage ran in a child process of its own (earlier stages' results
read from a pickle) and runs its cells, or its corners, at once, each in a run folder of its own; peak memory is
the largest single process of the stage (the child or one of its tools), not a sum.

| stage | wall s | peak memory MB |
|---|---|---|
| netlist (Hdl21 CDL export, device check) | 1.9 | 91 |
| layout (stick file to .mag and GDS, four cells; width beside the hs cell) | 1.5 | 89 |
| drc (Magic drc(full) and the KLayout deck: tap\|cell\|tap, a 2 x 3 array, mixed rows with hs cells, each logic cell beside the other, rows with fill) | 26.1 | 400 |
| lvs (extraction, netgen, port order) | 0.7 | 67 |
| lef | 0.6 | 67 |
| originality (XOR against the kit cells of each size) | 1.1 | 166 |
| pex (C-only extraction) | 0.6 | 67 |
| liberty (characterization at tt and ss, the corners at once; am_einvp_1's three-state benches) | 60.6 | 87 |
| views (Verilog, OpenSTA on the chain and on the tri-state bus) | 0.5 | 33 |
| function (extracted netlist against the Verilog at tt and ss; the weak outside driver on Z) | 14.4 | 77 |
| resim (independent benches, every entry type, tt and ss at once) | 73.0 | 371 |
| datasheet (the kit cells through the same bench) | 84.5 | 87 |
| flow (OpenROAD-flow-scripts on am_chain with the two am_einvp_1 on net z, then its sign-off) | 54.3 | 531 |
| all stages | 319.9 | 531 |

The earlier table (commit 28c0513, am_inv_1 alone) gave 104.2 s in all; am_einvp_1's characterization,
re-simulation and datasheet (three-state benches, the kit's einvp_1 through the same bench) take most of the
difference.
