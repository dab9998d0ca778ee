# Benchmark: wall time and peak memory

A benchmark, not a timed test: nothing here gates CI. Use it to plan later cells against CI's limits (the spine
issue asks for `.ci/run` within 60 minutes; the workplace stops a CI run at 120).

## Per stage of the main job, am_inv_1 with the tap and fill cells

Run: `python -m amstick bench` at commit "Datasheet for am_inv_1 beside sky130_fd_sc_hd__inv_1" plus the working
tree of 2026-12-17, on an 8-core machine with nothing else running. Each stage ran in a child process of its own
(earlier stages' results read from a pickle); peak memory is the largest single process of the stage (the
child or one of its tools), not a sum.

| stage | wall s | peak memory MB |
|---|---|---|
| netlist (Hdl21 CDL export, device check) | 4.7 | 90 |
| layout (stick file to .mag and GDS, three cells) | 3.1 | 78 |
| drc (Magic drc(full) and the KLayout deck on tap\|cell\|tap, a 2 x 3 array and rows with fill) | 16.4 | 398 |
| lvs (extraction, netgen, port order) | 1.3 | 67 |
| lef | 1.3 | 67 |
| originality (XOR against the kit cells of each size) | 0.6 | 101 |
| pex (C-only extraction) | 0.4 | 67 |
| liberty (characterization at tt and ss) | 26.4 | 80 |
| views (Verilog, OpenSTA) | 0.2 | 33 |
| function (extracted netlist against the Verilog at tt and ss) | 11.2 | 77 |
| resim (independent benches, every entry type, tt and ss) | 37.9 | 229 |
| datasheet (the kit cell through the same bench) | 26.2 | 80 |
| flow (OpenROAD-flow-scripts on am_chain, then its sign-off) | 45.0 | 531 |
| all stages | 174.8 | 531 |

## The whole CI run

Run: `.ci/run` on a fresh clone of commit "Commit the lyrdb test case" with an empty HOME and CI=true, on the same
machine with one other job (this session's tests) running part of the time: wall time 553 s for set-up and 800
tests (pytest: 509 s), peak memory of one process 544 MB (GNU time's maximum resident set size). The tests
rebuild every cell and run every gate, the flow once, the characterization twice (tests/test_liberty.py and the
datasheet's kit cell) and the grader on four submissions.
