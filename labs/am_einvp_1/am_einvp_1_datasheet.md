# am_einvp_1 datasheet

Function Z = (!A). Z is at high impedance when (!TE). Nearest kit cell: sky130_fd_sc_hd__einvp_1.

| | am_einvp_1 | sky130_fd_sc_hd__einvp_1 | ratio |
|---|---|---|---|
| area (um2) | 11.19 | 6.256 | 1.79 |

## tt, 1.8 V, 25 C; input transition 0.1 ns, load 5 fF

| figure | am_einvp_1 | sky130_fd_sc_hd__einvp_1 | ratio |
|---|---|---|---|
| input capacitance A, rise (fF) | 2.187 | 1.877 | 1.16 |
| input capacitance A, fall (fF) | 1.93 | 1.625 | 1.19 |
| input capacitance TE, rise (fF) | 3.209 | 1.655 | 1.94 |
| input capacitance TE, fall (fF) | 3.083 | 1.873 | 1.65 |
| delay A to Z, Z rising (ps) | 155 | 136.3 | 1.14 |
| delay A to Z, Z falling (ps) | 77.76 | 70.34 | 1.11 |
| transition of Z, rising (ps) | 145.7 | 120.9 | 1.21 |
| transition of Z, falling (ps) | 56.36 | 49.85 | 1.13 |
| enable delay TE to Z, Z from high impedance to 1 (ps) | 170.5 | 139.4 | 1.22 |
| enable delay TE to Z, Z from high impedance to 0 (ps) | 75.85 | 65.42 | 1.16 |
| transition of Z on enable by TE, rising (ps) | 145.8 | 121.1 | 1.20 |
| transition of Z on enable by TE, falling (ps) | 54.04 | 47.49 | 1.14 |
| disable delay TE to Z, Z from 1 to high impedance (ps) | 103.6 | 105.3 | 0.98 |
| disable delay TE to Z, Z from 0 to high impedance (ps) | 14.84 | 13.35 | 1.11 |
| internal energy A to Z, Z rising (fJ) | 15.29 | 12.96 | 1.18 |
| internal energy A to Z, Z falling (fJ) | -7.937 | -9.673 | 0.82 |
| internal energy TE to Z when !A, enable, Z from high impedance to 1 (fJ) | 15.67 | 13.53 | 1.16 |
| internal energy TE to Z when !A, disable, Z from 1 to high impedance (fJ) | 8.318 | 3.07 | 2.71 |
| internal energy TE to Z when A, enable, Z from high impedance to 0 (fJ) | -3.246 | -5.205 | 0.62 |
| internal energy TE to Z when A, disable, Z from 0 to high impedance (fJ) | 7.676 | 2.398 | 3.20 |
| leakage, input state !A&!TE, Z held at 0 (pW) | 0.331 | 0.2438 | 1.36 |
| leakage, input state !A&!TE, Z held at 1 (pW) | 0.2246 | 0.1309 | 1.72 |
| leakage, input state !A&TE (pW) | 2.913 | 4.291 | 0.68 |
| leakage, input state A&!TE, Z held at 0 (pW) | 2.906 | 2.795 | 1.04 |
| leakage, input state A&!TE, Z held at 1 (pW) | 0.3644 | 0.2806 | 1.30 |
| leakage, input state A&TE (pW) | 5.416 | 6.794 | 0.80 |

## ss, 1.8 V, 25 C; input transition 0.1 ns, load 5 fF

| figure | am_einvp_1 | sky130_fd_sc_hd__einvp_1 | ratio |
|---|---|---|---|
| input capacitance A, rise (fF) | 2.135 | 1.824 | 1.17 |
| input capacitance A, fall (fF) | 1.878 | 1.571 | 1.19 |
| input capacitance TE, rise (fF) | 3.027 | 1.51 | 2.01 |
| input capacitance TE, fall (fF) | 3.004 | 1.817 | 1.65 |
| delay A to Z, Z rising (ps) | 188.9 | 163.6 | 1.15 |
| delay A to Z, Z falling (ps) | 88.58 | 80.16 | 1.10 |
| transition of Z, rising (ps) | 178.2 | 146 | 1.22 |
| transition of Z, falling (ps) | 63.86 | 54.77 | 1.17 |
| enable delay TE to Z, Z from high impedance to 1 (ps) | 210.2 | 174.7 | 1.20 |
| enable delay TE to Z, Z from high impedance to 0 (ps) | 88.01 | 75.12 | 1.17 |
| transition of Z on enable by TE, rising (ps) | 178.2 | 146 | 1.22 |
| transition of Z on enable by TE, falling (ps) | 62.61 | 53.38 | 1.17 |
| disable delay TE to Z, Z from 1 to high impedance (ps) | 117.9 | 122 | 0.97 |
| disable delay TE to Z, Z from 0 to high impedance (ps) | 14.72 | 12.44 | 1.18 |
| internal energy A to Z, Z rising (fJ) | 15.48 | 12.93 | 1.20 |
| internal energy A to Z, Z falling (fJ) | -7.729 | -9.562 | 0.81 |
| internal energy TE to Z when !A, enable, Z from high impedance to 1 (fJ) | 15.83 | 13.35 | 1.19 |
| internal energy TE to Z when !A, disable, Z from 1 to high impedance (fJ) | 8.355 | 3.012 | 2.77 |
| internal energy TE to Z when A, enable, Z from high impedance to 0 (fJ) | -3.018 | -5.2 | 0.58 |
| internal energy TE to Z when A, disable, Z from 0 to high impedance (fJ) | 7.732 | 2.308 | 3.35 |
| leakage, input state !A&!TE, Z held at 0 (pW) | 0.1184 | 0.1148 | 1.03 |
| leakage, input state !A&!TE, Z held at 1 (pW) | 0.07677 | 0.06094 | 1.26 |
| leakage, input state !A&TE (pW) | 1.999 | 4.74 | 0.42 |
| leakage, input state A&!TE, Z held at 0 (pW) | 1.999 | 1.966 | 1.02 |
| leakage, input state A&!TE, Z held at 1 (pW) | 0.1201 | 0.1197 | 1.00 |
| leakage, input state A&TE (pW) | 3.862 | 6.603 | 0.58 |

## Sources

- am_einvp_1: lib/amstick__tt_025C_1v80.lib and lib/amstick__ss_025C_1v80.lib, characterized by amstick.characterize from the C-only Magic extraction of the layout built from labs/am_einvp_1/am_einvp_1.stick. Area: 7 sites of 0.48 x 3.33 um.
- sky130_fd_sc_hd__einvp_1: its .subckt in the kit's sky130_fd_sc_hd.spice (no layout parasitics) through the same bench (combined sky130 models, same corners, thresholds and table point); area from the kit's LEF (SIZE). The kit's own Liberty figures are not used.
- Leakage: sum over every supply, body and input source of V x I, one input state per deck, DC operating point with gmin 1e-18 and abstol 1e-15; internal energy: energy from VPWR and VPB over the edge minus 0.5 x C_load x V^2 (docs/characterization.md).
- Three-state (docs/characterization.md, "Three-state arcs"): side inputs from the definition (A to Z with the output enabled); enable delay from the enable pin's 50 % to the output's 50 %, the output preset to the other rail and loaded as above; disable delay from the enable pin's 50 % until the output current falls to 10 % of its value, the output held 10 % of the supply from its level by an ideal source (no load). Internal energy of the enable pin per state of the other inputs: the enable edge minus 0.5 x C_load x V^2, the disable edge as drawn. A state with the output at high impedance is measured with the output held at 0 and at 1 by an ideal source (another cell driving the net), the source counted in the sum; the Liberty holds the larger.
- Written by `python -m amstick datasheet CELL` (the main job runs it); tests/test_datasheet.py regenerates it and judges every figure of both cells against the independent benches of amstick.verify.resim.
