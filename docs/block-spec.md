# The am_chain block: specification

The am_chain block is the library's place-and-route test: sixteen am_inv_1 in a chain from input `a` to output
`y`, and two am_einvp_1 (tri-state inverters) that drive one net, the output `z`: `t0` inverts the chain's node
`n8` when `en0` is 1, `t1` inverts the chain's node `n12` when `en1` is 1, and `z` floats when both enables are 0.
The block is written in cells (the gate-level netlist of the block, `flow/block/am_chain.v`), placed and routed
by OpenROAD-flow-scripts on the amstick platform (a copy of the flow's sky130hs platform holding the amstick
cells), with am_tap_1 tap cells and am_fill_1 fill cells added by the flow. The net `z` is one net with two
drivers: the flow places and routes it as one net, OpenSTA times it through both cells' A to Z arcs and their
TE to Z three-state enable and disable arcs, and LVS compares it as one net. At most one enable may be 1 at a
time; keeping to that is for whatever drives the block (nothing in the block or in its constraints enforces it).

The tables below are read by `amstick.block.spec`: the timing constraints of the block must state exactly these
values, and the flow's corner and RC set must be the ones named here; a difference in any value, on either side,
fails (`amstick.block.spec.check_sdc_against_spec`, `amstick.block.spec.check_corners_against_spec`). Times are
in ns, capacitances in pF, resistances per length in kOhm/um, capacitances per length in pF/um (the units of the
Liberty files and of the platform's RC setup). Each table row is one value; a row the reader does not know fails.

## Clock

The block has no clock port. A virtual clock times the paths from the inputs (`a`, `en0`, `en1`) to the
outputs (`y`, `z`): an input is launched by the clock with its input delay, an output is captured by the next
edge less its output delay. The paths into `z` are `a` through the chain and either tri-state inverter's A to
Z arc, and `en0` or `en1` through its cell's TE to Z arcs (three-state enable: Z leaves high impedance;
three-state disable: Z goes to high impedance).

| quantity | value |
|---|---|
| design | am_chain |
| clock name | vclk |
| clock kind | virtual |
| period | 5.000 |
| setup uncertainty | 0.100 |
| hold uncertainty | 0.050 |

## Input and output

| quantity | port | value |
|---|---|---|
| input delay max | a | 1.000 |
| input delay min | a | 0.200 |
| input delay max | en0 | 1.500 |
| input delay min | en0 | 0.300 |
| input delay max | en1 | 1.400 |
| input delay min | en1 | 0.250 |
| output delay max | y | 1.000 |
| output delay min | y | 0.200 |
| output delay max | z | 1.200 |
| output delay min | z | 0.100 |
| input transition | a | 0.150 |
| input transition | en0 | 0.200 |
| input transition | en1 | 0.180 |
| output load | y | 0.010 |
| output load | z | 0.008 |

## Derates

One early and one late factor on every cell and net delay (on-chip variation), for data and clock paths.

| quantity | value |
|---|---|
| early | 0.950 |
| late | 1.050 |

## Limits

Design-rule limits on every net of the block (the Liberty's own limits apply too; the tighter one wins).

| quantity | value |
|---|---|
| max transition | 1.000 |
| max capacitance | 0.100 |
| max fanout | 4 |

## Corners and RC

The flow (placement, routing, the flow's final timing report) runs at the one corner whose use is "flow". After
the flow, OpenSTA times the final netlist at every corner whose use is "sign-off STA", with the parasitics the
flow extracted (SPEF) and the block's constraints. The RC set is the platform's `set_layer_rc` values (the
sky130hs platform's RC setup, kept unchanged in the amstick platform), used for the estimates during placement
and routing; the extraction rules are the platform's OpenRCX rules, used for the SPEF of the final report and of
the sign-off STA. The slow corner is timed with the same parasitics: the platform has one RC set.

| corner | use | Liberty | RC set | extraction rules |
|---|---|---|---|---|
| tt_025C_1v80 | flow | amstick__tt_025C_1v80.lib | sky130hs | rcx_patterns.rules |
| ss_025C_1v80 | sign-off STA | amstick__ss_025C_1v80.lib | sky130hs | rcx_patterns.rules |

## RC set sky130hs

| layer | resistance | capacitance |
|---|---|---|
| li1 | 7.176e-02 | 1.499e-04 |
| met1 | 8.929e-04 | 1.72375E-04 |
| met2 | 8.929e-04 | 1.36233E-04 |
| met3 | 1.567e-04 | 2.14962E-04 |
| met4 | 1.567e-04 | 1.48128E-04 |
| met5 | 1.781e-05 | 1.54087E-04 |

| via | resistance |
|---|---|
| mcon | 9.249146E-3 |
| via | 4.5E-3 |
| via2 | 3.368786E-3 |
| via3 | 0.376635E-3 |
| via4 | 0.00580E-3 |

| wire | layer |
|---|---|
| signal | met2 |
| clock | met5 |

## Floorplan and taps

Core 70 sites by 10 rows (33.60 x 33.30 um), die 43.20 x 46.62 um; the platform's power grid (met1 rails,
met4 and met5 straps) needs a core of about 29 um each way. Tap cells: the flow's `tapcell` with am_tap_1 as
tap and as end cell, at half the tap policy's distance (the checkerboard puts one tap every two distances in a
row, every other row shifted by one). The tap policy (its
own document, section Policy) sets the two distances, `amstick.layout.template.TAP_MAX_DISTANCE` and
`TAP_END_DISTANCE`. After the flow every row of the final DEF is checked:

- every row holds at least one am_tap_1;
- two neighbouring taps in a row are at most TAP_MAX_DISTANCE apart, left edge to left edge;
- each end of the row is at most TAP_END_DISTANCE from the nearest tap's edge.

## Flow and sign-off

`amstick.block.run.run_block` (also `amstick.block.flow.run_block`) copies the flow's sky130hs platform into the
run folder with the amstick cells' LEF, Liberty and GDS in place of the kit's cells, writes the design config from
`flow/block/config.mk.in`, checks the SDC, the corner and the RC set against this specification, checks that
each input port of the block's netlist has the three input rows of the section Input and output (input delay max
and min, input transition) and each output port the three output rows (output delay max and min, output load),
and that no row names another port (`amstick.block.spec.check_ports_against_spec`), and runs the whole flow
(`make` with a fixed OR_SEED; NUM_CORES is the machine's cores, at most 4, and at most the environment variable
AMSTICK_FLOW_CORES when it is set). With the same seed the thread count did not change the result: `make` of the
block's config (then the 16 inverters alone) with NUM_CORES 1, 2, 4 and 8 gave the same .odb digest at every step
(the flow's summary) and the same 6_final.def (2026-12-18, an 8-core machine);
`tests/test_flow.py::test_flow_result_independent_of_cores` checks one thread against the run's own count on
the block as it is. The library has no buffer, no tie cell and no antenna diode; the flow steps that need one are
taken out, and each is listed with the error the flow gave without it in the block's report and by
`amstick.block.platform.unmet_lines()`.

The net with two drivers: the floorplan step (2_1, `floorplan.tcl`) runs `eliminate_dead_logic`, and no flow
variable skips it. It keeps one driver of each net back from the outputs (on `z`, `t1`, the first of its two
drivers in the database's list of the net's pins): on this block it removed `t0` with no error and no warning
(`Removed 1 unused instances and 0 unused nets.` in 2_1_floorplan.log; 6_final.v then held `t1` alone on `z`, and
the LVS of the merged GDS against that 6_final.v still matched; OpenROAD-flow-scripts in `$FLOW_HOME`, OpenROAD
26Q2, 2026-12-18). It keeps every dont-touch instance, so the flow's hook PRE_FLOORPLAN_TCL
(`flow/block/keep_shared_drivers.tcl`, run just before it) wraps it: each driver of a net with more than one
driver is dont-touch while it runs and not after (left dont-touch, the two drivers were skipped by every global
connection of the flow, ODB-0383, so their power pins had no net in the flow's database), and the hook prints one
line a net; the run checks those lines in the floorplan log against the block's netlist
(`amstick.block.nets.check_kept`), and `tests/test_flow.py::test_keep_hook_is_needed` runs the flow without the
hook and finds a driver gone. Every other step of the flow (placement, global and detailed routing, OpenRCX, the
final report) ran on the two-driver net with no message about it. On the flow's result it then runs:

- the flow's netlist against the block's: 6_final.v has the block's ports, every instance with its cell and
  every connection, no other instance, and the same drivers of each net with more than one driver
  (`amstick.block.nets.compare_netlists`);
- the tap check above, on 6_final.def;
- the flow's final report figures (worst setup and hold slack, max transition, capacitance and fanout
  violations at the flow corner, detailed-route violations, antenna violations;
  `amstick.block.signoff.judge_final_report`): a slack below 0 or a count above 0 fails. Each judge is planted
  alone in a copy of the run's 6_report.json or 5_2_route.log, just past its limit (slack -0.001, one
  violation: fails with that judge's finding alone) and at it (slack 0, no violation: passes)
  (`tests/test_flow.py::test_final_report_judge_planted_alone`, `test_route_judges_planted_alone`); the
  sign-off STA judges the same way on a planted log (`test_sta_violation_fails`, `test_sta_at_the_limit_passes`);
- OpenSTA at each sign-off STA corner (final netlist, the flow's SPEF, the block SDC): worst setup and hold
  slack at least 0, every limit met; and for each driver of a net with more than one driver, and each signal
  input of its cell (for am_einvp_1: A to Z, and TE to Z with its three-state enable and disable arcs), a max
  and a min path through that input and that output exists and has a slack of at least 0;
- Magic `drc(full)` on a flattened copy of 6_final.gds read into Magic;
- the kit's KLayout deck (front end, back end, off-grid) on 6_final.gds, with the block's pin shapes (written
  on the pin datatype only) copied to the drawing datatype;
- netgen LVS (the kit's setup) of the netlist Magic extracts from 6_final.gds against 6_final.v written as
  SPICE with the cells' CDL, each cell power pin tied to the net the platform's power grid script connects
  it to.

Any finding makes the run fail; the report (`am_chain_report.md` in the run folder) lists them.

The code is `amstick/block/`, one module a role: `platform` (the platform copy, the design config, the skipped
steps, the cells' views), `spec` (this specification, the SDC, the RC setup, the netlist's ports), `def_read`,
`taps`, `reference` (the LVS reference netlist), `nets` (the nets' drivers, the flow's netlist against the
block's), `outputs` (the flow's summary, report figures and logs), `sta`, `signoff`, `report`,
`run` and `scripts` (the Tcl templates filled with quoted values); `amstick.block.flow` gives every name of them
in one place. Every program (make with the flow's Makefile, openroad, Magic, KLayout, netgen, OpenSTA) runs
through `amstick.tools` under `amstick.tools.runner`'s rule (exit status, the end marker `AMSTICK_DONE` where our
script prints one, error lines), and the Tcl the block runs is kept in `amstick/tools/tcl/flow_*.tcl`.

The platform copy's KLayout technology file differs from the kit's in two ways (`amstick.block.platform.fix_lyt`,
each with the fault it removes in its comment): the LEF/DEF suffix keys KLayout 0.30 reads, and the cell outline
on prBoundary.boundary (235/4) instead of OUTLINE, a name its layer map lacks (the die outline went to layer
14/0, which Magic reports as an error reading the GDS).
