# am_einvp_1 datasheet

Function Z = (!A). Z is at high impedance when (!TE). Nearest kit cell: sky130_fd_sc_hd__einvp_1.

| | am_einvp_1 | sky130_fd_sc_hd__einvp_1 | ratio |
|---|---|---|---|
| area (um2) | 11.19 | 6.256 | 1.79 |

## tt, 1.8 V, 25 C; input transition 0.1 ns, load 5 fF

| figure | am_einvp_1 | sky130_fd_sc_hd__einvp_1 | ratio |
|---|---|---|---|
| input capacitance A, rise (fF) | 2.187 | 2.295 | 0.95 |
| input capacitance A, fall (fF) | 1.93 | 2.042 | 0.95 |
| input capacitance TE, rise (fF) | 3.209 | 2.289 | 1.40 |
| input capacitance TE, fall (fF) | 3.083 | 2.514 | 1.23 |
| delay A to Z, Z rising (ps) | 155 | 155.1 | 1.00 |
| delay A to Z, Z falling (ps) | 77.76 | 78.16 | 0.99 |
| transition of Z, rising (ps) | 145.7 | 143.3 | 1.02 |
| transition of Z, falling (ps) | 56.36 | 55.43 | 1.02 |
| enable delay TE to Z, Z from high impedance to 1 (ps) | 170.5 | 182.3 | 0.94 |
| enable delay TE to Z, Z from high impedance to 0 (ps) | 75.85 | 73.44 | 1.03 |
| transition of Z on enable by TE, rising (ps) | 145.8 | 143.4 | 1.02 |
| transition of Z on enable by TE, falling (ps) | 54.04 | 53.08 | 1.02 |
| disable delay TE to Z, Z from 1 to high impedance (ps) | 103.6 | 152.8 | 0.68 |
| disable delay TE to Z, Z from 0 to high impedance (ps) | 14.84 | 14.74 | 1.01 |
| internal energy A to Z, Z rising (fJ) | 15.29 | 15.73 | 0.97 |
| internal energy A to Z, Z falling (fJ) | -7.937 | -8.632 | 0.92 |
| internal energy TE to Z when !A, enable, Z from high impedance to 1 (fJ) | 15.67 | 16.84 | 0.93 |
| internal energy TE to Z when !A, disable, Z from 1 to high impedance (fJ) | 8.318 | 6.415 | 1.30 |
| internal energy TE to Z when A, enable, Z from high impedance to 0 (fJ) | -3.246 | -3.242 | 1.00 |
| internal energy TE to Z when A, disable, Z from 0 to high impedance (fJ) | 7.676 | 5.852 | 1.31 |
| leakage, input state !A&!TE, Z held at 0 (pW) | 0.331 | 0.1809 | 1.83 |
| leakage, input state !A&!TE, Z held at 1 (pW) | 0.2246 | 0.07378 | 3.04 |
| leakage, input state !A&TE (pW) | 2.913 | 4.257 | 0.68 |
| leakage, input state A&!TE, Z held at 0 (pW) | 2.906 | 2.756 | 1.05 |
| leakage, input state A&!TE, Z held at 1 (pW) | 0.3644 | 0.2135 | 1.71 |
| leakage, input state A&TE (pW) | 5.416 | 6.76 | 0.80 |

## ss, 1.8 V, 25 C; input transition 0.1 ns, load 5 fF

| figure | am_einvp_1 | sky130_fd_sc_hd__einvp_1 | ratio |
|---|---|---|---|
| input capacitance A, rise (fF) | 2.135 | 2.236 | 0.96 |
| input capacitance A, fall (fF) | 1.878 | 1.987 | 0.94 |
| input capacitance TE, rise (fF) | 3.027 | 2.148 | 1.41 |
| input capacitance TE, fall (fF) | 3.004 | 2.455 | 1.22 |
| delay A to Z, Z rising (ps) | 188.9 | 188.4 | 1.00 |
| delay A to Z, Z falling (ps) | 88.58 | 88.87 | 1.00 |
| transition of Z, rising (ps) | 178.2 | 174.2 | 1.02 |
| transition of Z, falling (ps) | 63.86 | 62.41 | 1.02 |
| enable delay TE to Z, Z from high impedance to 1 (ps) | 210.2 | 227.2 | 0.93 |
| enable delay TE to Z, Z from high impedance to 0 (ps) | 88.01 | 85.01 | 1.04 |
| transition of Z on enable by TE, rising (ps) | 178.2 | 174.3 | 1.02 |
| transition of Z on enable by TE, falling (ps) | 62.61 | 60.79 | 1.03 |
| disable delay TE to Z, Z from 1 to high impedance (ps) | 117.9 | 183.1 | 0.64 |
| disable delay TE to Z, Z from 0 to high impedance (ps) | 14.72 | 14.93 | 0.99 |
| internal energy A to Z, Z rising (fJ) | 15.48 | 15.83 | 0.98 |
| internal energy A to Z, Z falling (fJ) | -7.729 | -8.455 | 0.91 |
| internal energy TE to Z when !A, enable, Z from high impedance to 1 (fJ) | 15.83 | 16.84 | 0.94 |
| internal energy TE to Z when !A, disable, Z from 1 to high impedance (fJ) | 8.355 | 6.468 | 1.29 |
| internal energy TE to Z when A, enable, Z from high impedance to 0 (fJ) | -3.018 | -3.109 | 0.97 |
| internal energy TE to Z when A, disable, Z from 0 to high impedance (fJ) | 7.732 | 5.931 | 1.30 |
| leakage, input state !A&!TE, Z held at 0 (pW) | 0.1184 | 0.05155 | 2.30 |
| leakage, input state !A&!TE, Z held at 1 (pW) | 0.07677 | 0.00937 | 8.19 |
| leakage, input state !A&TE (pW) | 1.999 | 4.706 | 0.42 |
| leakage, input state A&!TE, Z held at 0 (pW) | 1.999 | 1.932 | 1.03 |
| leakage, input state A&!TE, Z held at 1 (pW) | 0.1201 | 0.05254 | 2.29 |
| leakage, input state A&TE (pW) | 3.862 | 6.569 | 0.59 |

## Sources

- am_einvp_1: lib/amstick__tt_025C_1v80.lib and lib/amstick__ss_025C_1v80.lib, characterized by amstick.characterize from the C-only Magic extraction of the layout built from labs/am_einvp_1/am_einvp_1.stick. Area: 7 sites of 0.48 x 3.33 um.
- sky130_fd_sc_hd__einvp_1: its layout, read from the kit's GDS (sky130_fd_sc_hd.gds) by Magic and extracted the same way as ours (C-only: devices and every coupling and substrate capacitance, no wire resistance), its ports in the order of its .subckt in the kit's sky130_fd_sc_hd.spice, through the same bench (combined sky130 models, same corners, thresholds and table point); area from the kit's LEF (SIZE). The kit's SPICE netlist (no layout parasitics) gives only the port order and the device count the extraction must match; the kit's own Liberty figures are not used.
- Leakage: sum over every supply, body and input source of V x I, one input state per deck, DC operating point with gmin 1e-18 and abstol 1e-15; internal energy: energy from VPWR and VPB over the edge minus 0.5 x C_load x V^2 (docs/characterization.md).
- Three-state (docs/characterization.md, "Three-state arcs"): side inputs from the definition (A to Z with the output enabled); enable delay from the enable pin's 50 % to the output's 50 %, the output preset to the other rail and loaded as above; disable delay from the enable pin's 50 % until the output current falls to 10 % of its value, the output held 10 % of the supply from its level by an ideal source (no load). Internal energy of the enable pin per state of the other inputs: the enable edge minus 0.5 x C_load x V^2, the disable edge as drawn. A state with the output at high impedance is measured with the output held at 0 and at 1 by an ideal source (another cell driving the net), the source counted in the sum; the Liberty holds the larger.
- Written by `python -m amstick datasheet CELL` (the main job runs it); tests/test_datasheet.py regenerates it and judges every figure of both cells against the independent benches of amstick.verify.resim.
