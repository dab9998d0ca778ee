# am_inv_1 datasheet

Function Y = (!A). Nearest kit cell: sky130_fd_sc_hd__inv_1.

| | am_inv_1 | sky130_fd_sc_hd__inv_1 | ratio |
|---|---|---|---|
| area (um2) | 4.795 | 3.754 | 1.28 |

## tt, 1.8 V, 25 C; input transition 0.1 ns, load 5 fF

| figure | am_inv_1 | sky130_fd_sc_hd__inv_1 | ratio |
|---|---|---|---|
| input capacitance A, rise (fF) | 2.313 | 2.258 | 1.02 |
| input capacitance A, fall (fF) | 2.028 | 1.974 | 1.03 |
| delay A to Y, Y rising (ps) | 99.87 | 99.67 | 1.00 |
| delay A to Y, Y falling (ps) | 58.74 | 58.63 | 1.00 |
| transition of Y, rising (ps) | 70.34 | 70.03 | 1.00 |
| transition of Y, falling (ps) | 40.87 | 40.76 | 1.00 |
| internal energy, Y rising (fJ) | 14.81 | 14.71 | 1.01 |
| internal energy, Y falling (fJ) | -8.922 | -8.934 | 1.00 |
| leakage, input state !A (pW) | 0.205 | 0.205 | 1.00 |
| leakage, input state A (pW) | 2.708 | 2.708 | 1.00 |

## ss, 1.8 V, 25 C; input transition 0.1 ns, load 5 fF

| figure | am_inv_1 | sky130_fd_sc_hd__inv_1 | ratio |
|---|---|---|---|
| input capacitance A, rise (fF) | 2.247 | 2.192 | 1.03 |
| input capacitance A, fall (fF) | 1.97 | 1.916 | 1.03 |
| delay A to Y, Y rising (ps) | 115.5 | 115.2 | 1.00 |
| delay A to Y, Y falling (ps) | 67.15 | 67 | 1.00 |
| transition of Y, rising (ps) | 81.43 | 80.95 | 1.01 |
| transition of Y, falling (ps) | 42.96 | 42.81 | 1.00 |
| internal energy, Y rising (fJ) | 14.89 | 14.78 | 1.01 |
| internal energy, Y falling (fJ) | -8.731 | -8.749 | 1.00 |
| leakage, input state !A (pW) | 0.06809 | 0.06799 | 1.00 |
| leakage, input state A (pW) | 1.931 | 1.931 | 1.00 |

## Sources

- am_inv_1: lib/amstick__tt_025C_1v80.lib and lib/amstick__ss_025C_1v80.lib, characterized by amstick.characterize from the C-only Magic extraction of the layout built from labs/am_inv_1/am_inv_1.stick. Area: 3 sites of 0.48 x 3.33 um.
- sky130_fd_sc_hd__inv_1: its layout, read from the kit's GDS (sky130_fd_sc_hd.gds) by Magic and extracted the same way as ours (C-only: devices and every coupling and substrate capacitance, no wire resistance), its ports in the order of its .subckt in the kit's sky130_fd_sc_hd.spice, through the same bench (combined sky130 models, same corners, thresholds and table point); area from the kit's LEF (SIZE). The kit's SPICE netlist (no layout parasitics) gives only the port order and the device count the extraction must match; the kit's own Liberty figures are not used.
- Leakage: sum over every supply, body and input source of V x I, one input state per deck, DC operating point with gmin 1e-18 and abstol 1e-15; internal energy: energy from VPWR and VPB over the edge minus 0.5 x C_load x V^2 (docs/characterization.md).
- Written by `python -m amstick datasheet CELL` (the main job runs it); tests/test_datasheet.py regenerates it and judges every figure of both cells against the independent benches of amstick.verify.resim.
