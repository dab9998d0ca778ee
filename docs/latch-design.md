# Latch design: am_latz_1 chosen by measurement

am_latz_1 is the static latch with a tri-state output of the course: transparent while GATE = 1, holding while
GATE = 0, its output Z driving the stored value while RE = 1 and letting go of the bitline while RE = 0. Its
netlist follows the leakage recipe of the Slides "500 fW/bit, 14 fJ/bit-access 4 kb standard-cell based sub-VT
memory in 65 nm CMOS", section "Low-Leakage Latch with Tri-State Output": the lowest number of VDD-GND paths, the
highest resistance by stacking and stretching, a stacking factor of at most 2 and the channel length stretched to
1.5 times the minimum (here 0.225 um). The same document claims 50 % less leakage than a commercial standard-cell
latch at reduced area (section "Comparison with Prior-Art Sub-VT Memories").

This page gives the netlist checks that hold the recipe, the bench that measures leakage per held state, the
candidates measured at schematic level against the kit's sky130_fd_sc_hd__dlxtp_1, and the reason for the netlist
chosen. Everything here is schematic level (no layout, no parasitics); the issue "am_latz_1's leakage proofs" repeats
the held-state figures on the extracted layouts.

## Netlist checks

`amstick.formats.netlist.check_devices`, which the main job records as "netlist devices" for every logic cell on its
fresh CDL export, holds three rules of the recipe besides the library's device rules (models, bodies, no nfet
pull-up, no pfet pull-down):

- **Stated channel length.** A lab module that defines `STATED_L` (am_inv_1 and am_einvp_1: 0.15; am_latz_1: 0.225)
  gets one comment line in its CDL from `amstick.formats.cdl`, before `.SUBCKT`:
  `* stated channel length: 0.225 um (STATED_L of am_latz_1.py)`. With `--length L` the CDL is the module's
  `build(l=L)` and the line states the length it was built for (`0.15 um (--length 0.15; STATED_L of am_latz_1.py
  is 0.225)`), so the unstretched copy is checked against 0.15. Every device's `l` must equal the stated length
  exactly (as decimal numbers): 0.23 and 0.22 against 0.225 fail. A CDL exported by `amstick.formats.cdl` with
  devices and no stated length fails; a device without `l`, or with an `l` that is not a plain number in um
  (`0.225u`), fails; a stated-length line that does not read as `NUMBER um`, a second one, or one with no `.SUBCKT`
  after it stops the reader (CheckError). A netlist that is not our export (Magic's extraction, a kit netlist)
  carries no stated length: its L is compared only when the caller passes one (`check_devices(sub, stated_l=...)`).
- **Series chains.** A series chain is a run of transistors joined channel to channel through inner nodes; an inner
  node is a net that touches exactly two channel terminals (drains or sources) and nothing else: no gate, no port,
  no rail. Parallel devices with the same model, gate and channel nets (a layout's fingers) count as one device;
  a device with both channel ends on one net joins nothing. Every chain that starts at VPWR or VGND must have at
  most two devices (`MAX_STACK`); a chain of three fails with its devices named. A chain ends at the first net that
  is not inner, so a stack whose middle net also drives a gate is two chains, not one.
- **VDD-GND paths** (computed and reported, no limit): the count of simple paths from VPWR to VGND through
  transistor channels, each device entered at one channel end and left at the other, no net and no device twice,
  no rail in between, parallel devices merged as above. Gates are never part of a path. Stages that share an
  output node multiply: two pull-ups and two pull-downs on one node are four paths, as each pull-up can leak into
  each pull-down. `python -m amstick.formats.netlist LAB` prints the count; the latch study reports it per netlist.

| netlist | devices | VDD-GND paths | longest chain from a rail |
|---|---|---|---|
| am_inv_1 | 2 | 1 | 1 |
| am_einvp_1 | 6 | 2 (TE inverter; the stack pair) | 2 |
| am_latz_1 | 18 | 8 (GATE, RE, storage and output stages 1 each; at X the input stage's and the feedback's pull-ups times their pull-downs, 4) | 2 |
| transmission-gate candidate | 16 | 5 (the transmission gate joins D, not a rail) | 2 |
| am_latz_1 with its inverters stacked (stk_all) | 24 | 8 | 2 |
| kit sky130_fd_sc_hd__dlxtp_1 | 18 | 9 (five inverters; 2 x 2 at its storage node) | 2 |

The planted cases are in tests/cases/netlist/ (`latz_l_0.23.cdl`, `latz_l_0.22.cdl`, `latz_no_l.cdl`,
`latz_no_stated.cdl`, `latz_chain3.cdl`, beside the reference `latz_ok.cdl` and two that are not chains of three:
fingers and a tapped middle net); tests/test_netlist.py runs them.

## Bench

`amstick.characterize.held_leakage` measures one latch netlist per held state: it reads a SPICE netlist (our CDL,
the kit's SPICE netlist or, for the leakage-proofs issue, Magic's extraction) and the latch's ports (data, enable,
output, read enable, and the net that holds the stored value: Q in am_latz_1 and the candidates, the output Q in
dlxtp_1), and writes per state and corner two decks and their logs.

- **States.** GATE = 0 (holding); stored value x D x, for a tri-state output, {RE = 1; RE = 0 with the bitline Z
  held at 0 by an ideal source; RE = 0 with Z held at 1.8 V}: 12 states for am_latz_1, 4 (stored value x D) for
  dlxtp_1. 1.8 V, 25 C, model sections tt and ss of the combined model library
  (`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`).
- **Settling.** Each state is written by a transient (GATE = 1 with D = the stored value; GATE falls at 10 ns, D
  takes its held value at 15 ns; RE and the bitline at their held levels throughout) that prints the level of every
  net at 25 ns; then an operating point with every source at its held level and a `.nodeset` on every net of the
  latch and every probe node at those levels. One latch per deck, one ngspice process per deck with
  `num_threads=1` (amstick.tools.ngspice), `gmin=1e-18`, `abstol=1e-15`.
- **Figure.** The sum of |V x I| over every supply, body, input and bitline source, in pW. Every device terminal has
  a 0 V probe source: the signed source sum (-V x I) and the device sum (V x I over every terminal) must agree within
  1 % (both positive), or the state fails.
- **Checks.** The stored net at the end of the write and at the operating point, and the output when it drives,
  within 1 % of the supply of its level; a run that fails (exit status, an error line, no end marker), a value
  missing or not a number, or sums that disagree is a CheckError, never a figure (tests/test_held_leakage.py, with
  ngspice's output garbled in each way of tests/charz_garble.py).
- **Against a long transient, once per cell.** `settle_check` holds one state for 100 s after the write (Gear
  integration: the trapezoidal rule rang by +-4.6 uA on dlxtp_1's VPB at steps of a second) and compares the
  |V x I| sum at its end with the operating point's; they must agree within 2 %. Measured in the run below:

| cell | corner | state | operating point pW | after 100 s of transient, pW |
|---|---|---|---|---|
| am_latz_1 (the lab module at L 0.225) | tt | stored 1, D = 0, RE = 0, Z held at 0 | 0.7976 | 0.7977 |
| sky130_fd_sc_hd__dlxtp_1 | tt | stored 1, D = 0, output driven | 5.8902 | 5.8903 |

dlxtp_1 comes from the kit's SPICE netlist through the same bench (its special_nfet_01v8 devices included).

## Candidates

Every candidate meets the recipe (no chain from a rail over two devices, every L equal, nfet_01v8 pull-downs and
pfet_01v8_hvt pull-ups, GATE and RE inverted inside the cell). They are made by
`amstick.characterize.held_leakage.make_configs` from the lab module's own CDL (exported with `--length`), so the
lab's netlist and each variant differ only where stated:

- **lab** (`lab_l0.225`, `lab_l0.15`): labs/am_latz_1/am_latz_1.py as built by `build(l)`: GATE and RE inverters,
  a clocked-inverter input stage D -> X (on while GATE = 1), a storage inverter X -> Q, a clocked-inverter feedback
  Q -> X (on while GATE = 0), a clocked-inverter output stage X -> Z (on while RE = 1). Stack orders as the module
  has them (the layout's): the input stage's nfet stack with GATE at VGND and D at X, its pfet stack with D at VPWR;
  the feedback's and output stage's stacks with the data device at the rail.
- **oe_rail**: the lab with the output stage's stacks swapped (RE and RE_B at the rails, X's devices at Z).
- **en_rail**: every clocked stack with its clock or enable device at the rail.
- **data_rail**: every clocked stack with its data device at the rail (the input stage's nfet stack swapped back).
- **tg**: a transmission gate D - Q (nfet gate GATE, pfet gate GATE_B) instead of the clocked input stage; storage
  inverter Q -> X, clocked feedback X -> Q, the same output stage: 16 devices.
- **stk_clk**, **stk_all** (a topology change, measured for the record): the lab with the GATE and RE inverters
  (stk_clk) and the storage inverter too (stk_all) drawn as two devices in series with the same gate: 22 and 24
  devices, still no chain over two.
- **widths**: the lab, oe_rail and stk_all with every nfet at W 0.42, 0.5, 0.55, 0.6 and 0.65 (`*_wnW_*`), the pfets
  at W_P.

Each at L 0.225 and its copy at L 0.15 (every device; for the lab, `build(l=0.15)`).

## Figures

Run: `python -m amstick.characterize.held_leakage study --out /tmp/study-build/latch-study --jobs 5 --reuse` on
2026-12-18 06:19 UTC, commit d64850f; ngspice-45; models /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice
(sections tt, ss); 1.8 V, 25 C. pW.

With `--reuse`, a deck whose text (and whose subcircuit's text) matched one already run in the same folder was not
run again; its log was judged again by the same rules. Taken so: from the run at b525487 (05:32 UTC) the kit cell;
from the run at ec9ba67 (05:53 UTC) the n widths 0.5 to 0.6 of the lab and oe_rail; from the run at 475a8a9 (06:11
UTC, the same lab netlist as d64850f) the lab, oe_rail, en_rail and data_rail at the chosen widths, except 8 states
of data_rail_l0.15. Every other deck ran in this run.

Summary, worst ratio: the largest over the held states of (the candidate's figure / dlxtp_1's figure in the state
with the same stored value and D). Last column: the held states (of 24: 12 at tt, 12 at ss) in which the L 0.225
netlist leaks as much as or more than its L 0.15 copy.

| netlist | devices | VDD-GND paths | tt pW min-max | tt worst ratio | ss pW min-max | ss worst ratio | states where L 0.225 leaks >= L 0.15 |
|---|---|---|---|---|---|---|---|
| lab_l0.225 | 18 | 8 | 0.694-0.992 | 0.136 | 0.373-0.471 | 0.089 | 0 |
| lab_l0.15 | 18 | 8 | 3.075-5.881 | 0.995 | 2.077-4.118 | 0.846 | - |
| oe_rail_l0.225 | 18 | 8 | 0.744-0.997 | 0.135 | 0.373-0.492 | 0.084 | 0 |
| oe_rail_l0.15 | 18 | 8 | 3.097-8.434 | 0.991 | 2.113-5.970 | 0.838 | - |
| en_rail_l0.225 | 18 | 8 | 0.743-0.993 | 0.135 | 0.373-0.466 | 0.084 | 0 |
| en_rail_l0.15 | 18 | 8 | 3.075-8.412 | 1.002 | 2.077-5.934 | 0.838 | - |
| data_rail_l0.225 | 18 | 8 | 0.694-0.988 | 0.136 | 0.373-0.444 | 0.089 | 0 |
| data_rail_l0.15 | 18 | 8 | 3.075-5.859 | 0.995 | 2.077-4.261 | 0.846 | - |
| stk_clk_l0.225 | 22 | 8 | 0.538-0.776 | 0.118 | 0.320-0.431 | 0.084 | 0 |
| stk_clk_l0.15 | 22 | 8 | 3.010-5.846 | 0.989 | 2.077-4.118 | 0.846 | - |
| stk_all_l0.225 | 24 | 8 | 0.430-0.776 | 0.099 | 0.294-0.431 | 0.078 | 0 |
| stk_all_l0.15 | 24 | 8 | 3.008-5.845 | 0.983 | 2.077-4.118 | 0.846 | - |
| tg_l0.225 | 16 | 5 | 0.741-1.038 | 0.176 | 0.381-0.543 | 0.113 | 0 |
| tg_l0.15 | 16 | 5 | 3.039-8.645 | 1.444 | 2.094-6.070 | 1.241 | - |

dlxtp_1 per state:

| state | tt pW | ss pW |
|---|---|---|
| stored 0, D = 0, output driven | 9.954 | 9.512 |
| stored 0, D = 1, output driven | 12.482 | 12.169 |
| stored 1, D = 0, output driven | 5.890 | 4.826 |
| stored 1, D = 1, output driven | 8.368 | 7.483 |

The chosen netlist, am_latz_1 as committed (W_N 0.42, W_P 1), per held state, with its ratio to dlxtp_1 and
its unstretched copy:

| state | tt pW | tt / dlxtp_1 | tt pW at L 0.15 | tt 0.225 / 0.15 | ss pW | ss / dlxtp_1 | ss pW at L 0.15 | ss 0.225 / 0.15 |
|---|---|---|---|---|---|---|---|---|
| stored 0, D = 0, RE = 1 | 0.694 | 0.070 | 5.826 | 0.119 | 0.404 | 0.042 | 4.083 | 0.099 |
| stored 0, D = 0, RE = 0, Z held at 0 | 0.814 | 0.082 | 5.726 | 0.142 | 0.418 | 0.044 | 4.005 | 0.104 |
| stored 0, D = 0, RE = 0, Z held at 1 | 0.879 | 0.088 | 3.075 | 0.286 | 0.413 | 0.043 | 2.077 | 0.199 |
| stored 0, D = 1, RE = 1 | 0.807 | 0.065 | 5.881 | 0.137 | 0.457 | 0.038 | 4.118 | 0.111 |
| stored 0, D = 1, RE = 0, Z held at 0 | 0.927 | 0.074 | 5.780 | 0.160 | 0.471 | 0.039 | 4.041 | 0.116 |
| stored 0, D = 1, RE = 0, Z held at 1 | 0.992 | 0.080 | 3.130 | 0.317 | 0.466 | 0.038 | 2.113 | 0.220 |
| stored 1, D = 0, RE = 1 | 0.802 | 0.136 | 5.859 | 0.137 | 0.430 | 0.089 | 4.083 | 0.105 |
| stored 1, D = 0, RE = 0, Z held at 0 | 0.798 | 0.135 | 5.838 | 0.137 | 0.404 | 0.084 | 4.047 | 0.100 |
| stored 1, D = 0, RE = 0, Z held at 1 | 0.755 | 0.128 | 3.153 | 0.239 | 0.373 | 0.077 | 2.118 | 0.176 |
| stored 1, D = 1, RE = 1 | 0.802 | 0.096 | 5.857 | 0.137 | 0.430 | 0.058 | 4.083 | 0.105 |
| stored 1, D = 1, RE = 0, Z held at 0 | 0.798 | 0.095 | 5.836 | 0.137 | 0.404 | 0.054 | 4.047 | 0.100 |
| stored 1, D = 1, RE = 0, Z held at 1 | 0.755 | 0.090 | 3.151 | 0.240 | 0.373 | 0.050 | 2.118 | 0.176 |

The candidates per held state (the other stack orders, the transmission-gate input and the stacked inverters, at
the chosen widths):

**oe_rail** (L 0.225 against its L 0.15 copy):

| state | tt pW | tt / dlxtp_1 | tt pW at L 0.15 | tt 0.225 / 0.15 | ss pW | ss / dlxtp_1 | ss pW at L 0.15 | ss 0.225 / 0.15 |
|---|---|---|---|---|---|---|---|---|
| stored 0, D = 0, RE = 1 | 0.748 | 0.075 | 8.380 | 0.089 | 0.423 | 0.044 | 5.934 | 0.071 |
| stored 0, D = 0, RE = 0, Z held at 0 | 0.814 | 0.082 | 5.726 | 0.142 | 0.418 | 0.044 | 4.005 | 0.104 |
| stored 0, D = 0, RE = 0, Z held at 1 | 0.884 | 0.089 | 3.097 | 0.285 | 0.439 | 0.046 | 2.113 | 0.208 |
| stored 0, D = 1, RE = 1 | 0.861 | 0.069 | 8.434 | 0.102 | 0.476 | 0.039 | 5.970 | 0.080 |
| stored 0, D = 1, RE = 0, Z held at 0 | 0.927 | 0.074 | 5.780 | 0.160 | 0.471 | 0.039 | 4.041 | 0.116 |
| stored 0, D = 1, RE = 0, Z held at 1 | 0.997 | 0.080 | 3.151 | 0.316 | 0.492 | 0.040 | 2.148 | 0.229 |
| stored 1, D = 0, RE = 1 | 0.798 | 0.135 | 5.837 | 0.137 | 0.404 | 0.084 | 4.047 | 0.100 |
| stored 1, D = 0, RE = 0, Z held at 0 | 0.744 | 0.126 | 3.284 | 0.226 | 0.385 | 0.080 | 2.196 | 0.175 |
| stored 1, D = 0, RE = 0, Z held at 1 | 0.755 | 0.128 | 3.153 | 0.239 | 0.373 | 0.077 | 2.118 | 0.176 |
| stored 1, D = 1, RE = 1 | 0.798 | 0.095 | 5.836 | 0.137 | 0.404 | 0.054 | 4.047 | 0.100 |
| stored 1, D = 1, RE = 0, Z held at 0 | 0.744 | 0.089 | 3.283 | 0.227 | 0.385 | 0.051 | 2.196 | 0.175 |
| stored 1, D = 1, RE = 0, Z held at 1 | 0.755 | 0.090 | 3.151 | 0.240 | 0.373 | 0.050 | 2.118 | 0.176 |

**en_rail** (L 0.225 against its L 0.15 copy):

| state | tt pW | tt / dlxtp_1 | tt pW at L 0.15 | tt 0.225 / 0.15 | ss pW | ss / dlxtp_1 | ss pW at L 0.15 | ss 0.225 / 0.15 |
|---|---|---|---|---|---|---|---|---|
| stored 0, D = 0, RE = 1 | 0.743 | 0.075 | 8.358 | 0.089 | 0.396 | 0.042 | 5.898 | 0.067 |
| stored 0, D = 0, RE = 0, Z held at 0 | 0.809 | 0.081 | 5.704 | 0.142 | 0.391 | 0.041 | 3.970 | 0.099 |
| stored 0, D = 0, RE = 0, Z held at 1 | 0.879 | 0.088 | 3.075 | 0.286 | 0.413 | 0.043 | 2.077 | 0.199 |
| stored 0, D = 1, RE = 1 | 0.856 | 0.069 | 8.412 | 0.102 | 0.449 | 0.037 | 5.934 | 0.076 |
| stored 0, D = 1, RE = 0, Z held at 0 | 0.922 | 0.074 | 5.758 | 0.160 | 0.444 | 0.036 | 4.005 | 0.111 |
| stored 0, D = 1, RE = 0, Z held at 1 | 0.993 | 0.080 | 3.129 | 0.317 | 0.466 | 0.038 | 2.113 | 0.220 |
| stored 1, D = 0, RE = 1 | 0.798 | 0.135 | 5.837 | 0.137 | 0.404 | 0.084 | 4.047 | 0.100 |
| stored 1, D = 0, RE = 0, Z held at 0 | 0.744 | 0.126 | 3.284 | 0.226 | 0.385 | 0.080 | 2.196 | 0.175 |
| stored 1, D = 0, RE = 0, Z held at 1 | 0.755 | 0.128 | 3.153 | 0.239 | 0.373 | 0.077 | 2.118 | 0.176 |
| stored 1, D = 1, RE = 1 | 0.852 | 0.102 | 8.389 | 0.102 | 0.422 | 0.056 | 5.898 | 0.072 |
| stored 1, D = 1, RE = 0, Z held at 0 | 0.798 | 0.095 | 5.836 | 0.137 | 0.404 | 0.054 | 4.047 | 0.100 |
| stored 1, D = 1, RE = 0, Z held at 1 | 0.809 | 0.097 | 5.704 | 0.142 | 0.391 | 0.052 | 3.970 | 0.099 |

**data_rail** (L 0.225 against its L 0.15 copy):

| state | tt pW | tt / dlxtp_1 | tt pW at L 0.15 | tt 0.225 / 0.15 | ss pW | ss / dlxtp_1 | ss pW at L 0.15 | ss 0.225 / 0.15 |
|---|---|---|---|---|---|---|---|---|
| stored 0, D = 0, RE = 1 | 0.694 | 0.070 | 5.826 | 0.119 | 0.404 | 0.042 | 4.218 | 0.096 |
| stored 0, D = 0, RE = 0, Z held at 0 | 0.814 | 0.082 | 5.726 | 0.142 | 0.418 | 0.044 | 4.207 | 0.099 |
| stored 0, D = 0, RE = 0, Z held at 1 | 0.879 | 0.088 | 3.075 | 0.286 | 0.413 | 0.043 | 2.345 | 0.176 |
| stored 0, D = 1, RE = 1 | 0.802 | 0.064 | 5.859 | 0.137 | 0.431 | 0.035 | 4.261 | 0.101 |
| stored 0, D = 1, RE = 0, Z held at 0 | 0.922 | 0.074 | 5.758 | 0.160 | 0.444 | 0.036 | 4.005 | 0.111 |
| stored 0, D = 1, RE = 0, Z held at 1 | 0.988 | 0.079 | 3.108 | 0.318 | 0.439 | 0.036 | 2.077 | 0.211 |
| stored 1, D = 0, RE = 1 | 0.802 | 0.136 | 5.859 | 0.137 | 0.430 | 0.089 | 4.083 | 0.105 |
| stored 1, D = 0, RE = 0, Z held at 0 | 0.798 | 0.135 | 5.837 | 0.137 | 0.404 | 0.084 | 4.047 | 0.100 |
| stored 1, D = 0, RE = 0, Z held at 1 | 0.755 | 0.128 | 3.153 | 0.239 | 0.373 | 0.077 | 2.118 | 0.176 |
| stored 1, D = 1, RE = 1 | 0.802 | 0.096 | 5.857 | 0.137 | 0.430 | 0.058 | 4.083 | 0.105 |
| stored 1, D = 1, RE = 0, Z held at 0 | 0.798 | 0.095 | 5.836 | 0.137 | 0.404 | 0.054 | 4.047 | 0.100 |
| stored 1, D = 1, RE = 0, Z held at 1 | 0.755 | 0.090 | 3.618 | 0.209 | 0.373 | 0.050 | 2.118 | 0.176 |

**tg** (L 0.225 against its L 0.15 copy):

| state | tt pW | tt / dlxtp_1 | tt pW at L 0.15 | tt 0.225 / 0.15 | ss pW | ss / dlxtp_1 | ss pW at L 0.15 | ss 0.225 / 0.15 |
|---|---|---|---|---|---|---|---|---|
| stored 0, D = 0, RE = 1 | 0.786 | 0.079 | 8.645 | 0.091 | 0.463 | 0.049 | 6.070 | 0.076 |
| stored 0, D = 0, RE = 0, Z held at 0 | 0.906 | 0.091 | 8.544 | 0.106 | 0.477 | 0.050 | 5.993 | 0.080 |
| stored 0, D = 0, RE = 0, Z held at 1 | 0.972 | 0.098 | 5.893 | 0.165 | 0.472 | 0.050 | 4.065 | 0.116 |
| stored 0, D = 1, RE = 1 | 0.853 | 0.068 | 6.009 | 0.142 | 0.458 | 0.038 | 4.143 | 0.111 |
| stored 0, D = 1, RE = 0, Z held at 0 | 0.973 | 0.078 | 5.908 | 0.165 | 0.472 | 0.039 | 4.066 | 0.116 |
| stored 0, D = 1, RE = 0, Z held at 1 | 1.038 | 0.083 | 3.258 | 0.319 | 0.467 | 0.038 | 2.137 | 0.218 |
| stored 1, D = 0, RE = 1 | 1.036 | 0.176 | 8.506 | 0.122 | 0.543 | 0.113 | 5.988 | 0.091 |
| stored 1, D = 0, RE = 0, Z held at 0 | 1.031 | 0.175 | 8.485 | 0.122 | 0.517 | 0.107 | 5.953 | 0.087 |
| stored 1, D = 0, RE = 0, Z held at 1 | 0.989 | 0.168 | 5.800 | 0.170 | 0.486 | 0.101 | 4.024 | 0.121 |
| stored 1, D = 1, RE = 1 | 0.788 | 0.094 | 5.745 | 0.137 | 0.439 | 0.059 | 4.058 | 0.108 |
| stored 1, D = 1, RE = 0, Z held at 0 | 0.783 | 0.094 | 5.724 | 0.137 | 0.412 | 0.055 | 4.023 | 0.102 |
| stored 1, D = 1, RE = 0, Z held at 1 | 0.741 | 0.088 | 3.039 | 0.244 | 0.381 | 0.051 | 2.094 | 0.182 |

**stk_clk** (L 0.225 against its L 0.15 copy):

| state | tt pW | tt / dlxtp_1 | tt pW at L 0.15 | tt 0.225 / 0.15 | ss pW | ss / dlxtp_1 | ss pW at L 0.15 | ss 0.225 / 0.15 |
|---|---|---|---|---|---|---|---|---|
| stored 0, D = 0, RE = 1 | 0.586 | 0.059 | 5.792 | 0.101 | 0.378 | 0.040 | 4.082 | 0.093 |
| stored 0, D = 0, RE = 0, Z held at 0 | 0.597 | 0.060 | 5.660 | 0.105 | 0.365 | 0.038 | 4.005 | 0.091 |
| stored 0, D = 0, RE = 0, Z held at 1 | 0.663 | 0.067 | 3.010 | 0.220 | 0.360 | 0.038 | 2.077 | 0.174 |
| stored 0, D = 1, RE = 1 | 0.698 | 0.056 | 5.846 | 0.119 | 0.431 | 0.035 | 4.118 | 0.105 |
| stored 0, D = 1, RE = 0, Z held at 0 | 0.710 | 0.057 | 5.715 | 0.124 | 0.418 | 0.034 | 4.041 | 0.103 |
| stored 0, D = 1, RE = 0, Z held at 1 | 0.776 | 0.062 | 3.064 | 0.253 | 0.413 | 0.034 | 2.112 | 0.196 |
| stored 1, D = 0, RE = 1 | 0.694 | 0.118 | 5.825 | 0.119 | 0.404 | 0.084 | 4.083 | 0.099 |
| stored 1, D = 0, RE = 0, Z held at 0 | 0.581 | 0.099 | 5.772 | 0.101 | 0.351 | 0.073 | 4.047 | 0.087 |
| stored 1, D = 0, RE = 0, Z held at 1 | 0.538 | 0.091 | 3.087 | 0.174 | 0.320 | 0.066 | 2.118 | 0.151 |
| stored 1, D = 1, RE = 1 | 0.694 | 0.083 | 5.823 | 0.119 | 0.404 | 0.054 | 4.083 | 0.099 |
| stored 1, D = 1, RE = 0, Z held at 0 | 0.581 | 0.069 | 5.770 | 0.101 | 0.351 | 0.047 | 4.047 | 0.087 |
| stored 1, D = 1, RE = 0, Z held at 1 | 0.538 | 0.064 | 3.085 | 0.174 | 0.320 | 0.043 | 2.118 | 0.151 |

**stk_all** (L 0.225 against its L 0.15 copy):

| state | tt pW | tt / dlxtp_1 | tt pW at L 0.15 | tt 0.225 / 0.15 | ss pW | ss / dlxtp_1 | ss pW at L 0.15 | ss 0.225 / 0.15 |
|---|---|---|---|---|---|---|---|---|
| stored 0, D = 0, RE = 1 | 0.585 | 0.059 | 5.790 | 0.101 | 0.378 | 0.040 | 4.083 | 0.093 |
| stored 0, D = 0, RE = 0, Z held at 0 | 0.597 | 0.060 | 5.658 | 0.105 | 0.365 | 0.038 | 4.005 | 0.091 |
| stored 0, D = 0, RE = 0, Z held at 1 | 0.663 | 0.067 | 3.008 | 0.220 | 0.360 | 0.038 | 2.077 | 0.173 |
| stored 0, D = 1, RE = 1 | 0.698 | 0.056 | 5.845 | 0.119 | 0.431 | 0.035 | 4.118 | 0.105 |
| stored 0, D = 1, RE = 0, Z held at 0 | 0.710 | 0.057 | 5.713 | 0.124 | 0.418 | 0.034 | 4.041 | 0.103 |
| stored 0, D = 1, RE = 0, Z held at 1 | 0.776 | 0.062 | 3.062 | 0.253 | 0.413 | 0.034 | 2.112 | 0.195 |
| stored 1, D = 0, RE = 1 | 0.585 | 0.099 | 5.792 | 0.101 | 0.378 | 0.078 | 4.082 | 0.093 |
| stored 1, D = 0, RE = 0, Z held at 0 | 0.472 | 0.080 | 5.739 | 0.082 | 0.325 | 0.067 | 4.047 | 0.080 |
| stored 1, D = 0, RE = 0, Z held at 1 | 0.430 | 0.073 | 3.054 | 0.141 | 0.294 | 0.061 | 2.118 | 0.139 |
| stored 1, D = 1, RE = 1 | 0.586 | 0.070 | 5.790 | 0.101 | 0.378 | 0.050 | 4.082 | 0.093 |
| stored 1, D = 1, RE = 0, Z held at 0 | 0.473 | 0.056 | 5.737 | 0.082 | 0.325 | 0.043 | 4.047 | 0.080 |
| stored 1, D = 1, RE = 0, Z held at 1 | 0.430 | 0.051 | 3.053 | 0.141 | 0.294 | 0.039 | 2.118 | 0.139 |

Every other netlist's per-state table is in the run's report (`report.md` beside `report.json` in the run's folder;
`python -m amstick.characterize.held_leakage report FOLDER/report.json` renders it again).

### Where it flows

In the chosen netlist at L 0.225, at tt, read from the device sums of the operating points (the V x I summed over
each device's terminals), the four largest shares per state:


| state | tt pW | largest device shares (pW) |
|---|---|---|
| stored 0, D = 0, RE = 1 | 0.694 | MN0 0.175, MN5 0.118, MP1 0.109, MP4 0.109 |
| stored 0, D = 0, RE = 0, Z held at 0 | 0.814 | MN1 0.175, MN0 0.175, MN5 0.118, MP4 0.109 |
| stored 0, D = 0, RE = 0, Z held at 1 | 0.879 | MN1 0.175, MN8 0.175, MN0 0.175, MN5 0.118 |
| stored 0, D = 1, RE = 1 | 0.807 | MN0 0.175, MN5 0.118, MN2 0.118, MP1 0.109 |
| stored 0, D = 1, RE = 0, Z held at 0 | 0.927 | MN0 0.175, MN1 0.175, MN5 0.118, MN2 0.118 |
| stored 0, D = 1, RE = 0, Z held at 1 | 0.992 | MN0 0.175, MN8 0.175, MN1 0.175, MN5 0.118 |
| stored 1, D = 0, RE = 1 | 0.802 | MN4 0.175, MN0 0.175, MN7 0.118, MP3 0.109 |
| stored 1, D = 0, RE = 0, Z held at 0 | 0.798 | MN0 0.175, MN1 0.175, MN4 0.175, MP8 0.109 |
| stored 1, D = 0, RE = 0, Z held at 1 | 0.755 | MN0 0.175, MN1 0.175, MN4 0.175, MP3 0.109 |
| stored 1, D = 1, RE = 1 | 0.802 | MN4 0.175, MN0 0.175, MN7 0.118, MP1 0.109 |
| stored 1, D = 1, RE = 0, Z held at 0 | 0.798 | MN0 0.175, MN4 0.175, MN1 0.175, MP8 0.109 |
| stored 1, D = 1, RE = 0, Z held at 1 | 0.755 | MN0 0.175, MN4 0.175, MN1 0.175, MP3 0.109 |

An off nfet alone between a net held at 1 and VGND (the GATE inverter's MN0 in every held state, the RE inverter's
MN1 while RE = 0, the storage inverter's MN4 with a stored 1, the output stage's MN8 with the bitline held at 1)
takes 0.175 pW; an off pfet_01v8_hvt whose drain sits at a hard 0 about 0.11 pW (GIDL, drawn from VPB). In the
same run the stacked inverters of stk_all cut each of MN0, MN1 and MN4 to 0.066 pW (stored 1, D = 0, RE = 0, Z
held at 0: 0.472 pW in all against 0.798), which is why stk_all meets the 10 % target where the lab does not.

## Widths

The layout fixes the n strips at 0.42 to 0.65 um (poly contacts on track 3 between the strips; licon.14 keeps them
0.19 from diffusion) and the p strips at 0.95 to 1.11, one width per device type. W_P is 1.0: the pfet_01v8_hvt off
current (GIDL, drawn from the n-well) at L 0.225 is lowest in the model bin around W 1.0 of the widths the strips
allow (the measured notes "Latch leakage: schematic-level figures measured on this machine", section "Off-current
by device width and length": 102 fA at W 0.95, 61 fA at 1.0 and 81 fA at 1.12, tt); the study did not sweep W_P.
The n width was swept at L 0.225 and 0.15:

| candidate | W_N | tt pW min-max (L 0.225) | tt worst ratio | ss pW min-max | ss worst ratio | states where L 0.225 leaks >= L 0.15 |
|---|---|---|---|---|---|---|
| lab | 0.42 | 0.694-0.992 | 0.136 | 0.373-0.471 | 0.089 | 0 |
| lab | 0.5 | 1.045-1.827 | 0.231 | 0.503-0.689 | 0.117 | 0 |
| lab | 0.55 | 1.386-2.668 | 0.331 | 0.983-1.867 | 0.288 | 0 |
| lab | 0.6 | 0.960-1.626 | 0.209 | 0.653-1.047 | 0.166 | 0 |
| lab | 0.65 | 0.755-1.137 | 0.152 | 0.515-0.720 | 0.121 | 0 |
| oe_rail | 0.42 | 0.744-0.997 | 0.135 | 0.373-0.492 | 0.084 | 0 |
| oe_rail | 0.5 | 1.099-1.778 | 0.231 | 0.521-0.703 | 0.115 | 0 |
| oe_rail | 0.55 | 1.440-2.551 | 0.331 | 1.001-1.780 | 0.288 | 0 |
| oe_rail | 0.6 | 1.014-1.588 | 0.209 | 0.671-1.033 | 0.166 | 0 |
| oe_rail | 0.65 | 0.809-1.131 | 0.152 | 0.534-0.730 | 0.119 | 0 |
| stk_all | 0.42 | 0.430-0.776 | 0.099 | 0.294-0.431 | 0.078 | 0 |
| stk_all | 0.5 | 0.542-1.289 | 0.132 | 0.342-0.561 | 0.091 | 0 |
| stk_all | 0.55 | 0.612-1.777 | 0.160 | 0.447-1.244 | 0.139 | 0 |
| stk_all | 0.6 | 0.515-1.164 | 0.124 | 0.389-0.777 | 0.107 | 0 |
| stk_all | 0.65 | 0.451-0.865 | 0.105 | 0.346-0.579 | 0.092 | 0 |

These follow the models' W/L bins, not a smooth law: at L 0.225 W 0.5 to 0.6 leak more than both 0.42 and 0.65.
W_N 0.42 leaks least in every held state at tt and at ss, so the module's W_N is 0.42 (it was 0.65 when the study
began, commit 475a8a9 changed it and labs/am_latz_1/am_latz_1.py says why in its docstring; the layout was redrawn
with n strips 0.42 wide in d64850f). A scratch copy with only the stick file's n strip widths changed from 0.65 to
0.42 failed Magic and KLayout DRC (li.3, li.6, li.c2) and LVS (a net split): the width needed the layout redrawn,
not just narrowed. Not measured here: delay, drive and write margins at 0.42 (the narrower pull-downs are slower;
the leakage-proofs and sequential-views issues measure them).

## Stretched against unstretched

Every candidate's L 0.225 netlist leaks less than its L 0.15 copy in every held state at tt and ss (the summary's
last column is 0 in every row). At L 0.15 most of the leakage is the off pfet_01v8_hvt's GIDL, which the model bins
put at 1514 fA for W 1.0 at L 0.15 against 61 fA at L 0.225 (tt, the measured notes cited under "Widths"); the
nfets' off-current, which stretching raises at W 0.42 (40 to 97 fA in the same notes), stays the smaller part. The
chosen netlist's ratio per state is in its table above (column `0.225 / 0.15`): 0.10 to 0.32.

## Choice and reason

- **Topology: the lab's C2MOS latch** (clocked-inverter input, storage inverter, clocked feedback, clocked tri-state
  output). The transmission-gate input has fewer VDD-GND paths (5 against 8) but leaks more than the lab in 21 of
  the 24 held states, up to 31 % more (at most 2 % less in the other three), worst ratio 0.176 at tt and 0.113 at
  ss against 0.136 and 0.089: the fewest paths is not the least leakage here.
- **Stack orders: as the module has them.** At L 0.225 the other orders lie within -7 % to +8 % of the lab per state.
  oe_rail and en_rail lower the worst ratio at ss (0.084 against 0.089) and raise 10 to 11 other states; at tt the
  worst ratio moves by 0.001. data_rail (the input stage's nfet stack with D at VGND, as the other stacks) leaks as
  much as the lab or less in every state: 6 % less at ss and 0.5 % less at tt in the four stored 0, D = 1 states,
  the same elsewhere, the worst ratio unchanged. So the order the layout needs (GATE at VGND in the input stage's
  nfet stack) costs up to 6 % in those states and nothing in the worst ones. Stack orders and topology are not
  changed by this study.
- **Widths: W_N 0.42, W_P 1.0** (above).
- **Stacked inverters** (stk_all: 24 devices, the GATE, RE and storage inverters each drawn as two devices in
  series) would cut the leakage further, worst ratio 0.099 at tt and 0.078 at ss against the chosen 0.136 and
  0.089, and so meet the 10 % target at tt too, just: stored 1, D = 0, RE = 1 leaks 0.585 pW, 0.099 of dlxtp_1's.
  They are a topology change with six more devices (and more width), measured for the record, not chosen here.

## Targets (reported, not gating CI)

| target | figure (run above) | met? |
|---|---|---|
| at most 10 % of dlxtp_1's leakage in every held state at tt | worst ratio 0.136 (3 of 12 states over 0.10) | no |
| at most 10 % of dlxtp_1's leakage in every held state at ss | worst ratio 0.089 (0 of 12 states over 0.10) | yes |
| stretched leaking less than unstretched in every held state (tt and ss, schematic) | 0 of 24 states where it does not | yes |
| width at most 16 sites | 15 sites (7.2 x 3.33 um, 23.98 um2) against sky130_fd_sc_hs__dlxtp_1's 16 and dlxtp_1 + ebufn_1's 24 on the same row (the main job's record "width beside the kit's hs cell", run on fccfb11) | yes |

A missed target stands on UNMET.md with its figures (latz:leak-ratio-tt); the met ones leave it when the committed
figures meet them.

## What was run and what was not

Run: the command, date and commit named under "Figures" (`python -m amstick.characterize.held_leakage study
[--out DIR] [--jobs N] [--reuse]`, the same as `python -m amstick latch-study [...]`; default DIR
build/latch-study/, writes report.md and report.json there). `python -m amstick.characterize.held_leakage summary
DIR/report.json` writes the chosen netlist's figures per held state (pW at L 0.225 and 0.15, dlxtp_1's pW, the
ratio) with the run to labs/am_latz_1/am_latz_1_leakage_study.json, committed; UNMET.md's target rows
(latz:leak-ratio-tt, latz:leak-ratio-ss, latz:stretched-schematic) read it, and
tests/test_held_leakage.py::test_committed_summary_is_the_current_netlists measures one of its states again on the
committed CDL (within 1 %), so a netlist changed without a new study fails CI. Tests: tests/test_netlist.py (the
checks and the CDL's length option) and tests/test_held_leakage.py (one state of am_latz_1 and one of dlxtp_1, the
long transient, garbled output). Not run: layout-extracted netlists (the leakage-proofs issue), any corner other
than tt and ss, other supplies and temperatures, W_P other than 1.0, per-device lengths (the recipe stretches every
device), delay, write margins and retention at low supply of the candidates.
