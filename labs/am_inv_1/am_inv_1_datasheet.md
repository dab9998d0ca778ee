# am_inv_1 datasheet

Function Y = (!A). Nearest kit cell: sky130_fd_sc_hd__inv_1.

| | am_inv_1 | sky130_fd_sc_hd__inv_1 | ratio |
|---|---|---|---|
| area (um2) | 4.795 | 3.754 | 1.28 |

## tt, 1.8 V, 25 C; input transition 0.1 ns, load 5 fF

| figure | am_inv_1 | sky130_fd_sc_hd__inv_1 | ratio |
|---|---|---|---|
| input capacitance A, rise (fF) | 2.313 | 1.936 | 1.19 |
| input capacitance A, fall (fF) | 2.028 | 1.655 | 1.23 |
| delay A to Y, Y rising (ps) | 99.87 | 92.87 | 1.08 |
| delay A to Y, Y falling (ps) | 58.74 | 54.09 | 1.09 |
| transition of Y, rising (ps) | 70.34 | 62.36 | 1.13 |
| transition of Y, falling (ps) | 40.87 | 38.14 | 1.07 |
| internal energy, Y rising (fJ) | 14.81 | 12.83 | 1.15 |
| internal energy, Y falling (fJ) | -8.922 | -9.984 | 0.89 |
| leakage, input state !A (pW) | 0.205 | 0.2217 | 0.92 |
| leakage, input state A (pW) | 2.708 | 2.725 | 0.99 |

## ss, 1.8 V, 25 C; input transition 0.1 ns, load 5 fF

| figure | am_inv_1 | sky130_fd_sc_hd__inv_1 | ratio |
|---|---|---|---|
| input capacitance A, rise (fF) | 2.247 | 1.869 | 1.20 |
| input capacitance A, fall (fF) | 1.97 | 1.597 | 1.23 |
| delay A to Y, Y rising (ps) | 115.5 | 106.5 | 1.08 |
| delay A to Y, Y falling (ps) | 67.15 | 61.96 | 1.08 |
| transition of Y, rising (ps) | 81.43 | 70.55 | 1.15 |
| transition of Y, falling (ps) | 42.96 | 39.94 | 1.08 |
| internal energy, Y rising (fJ) | 14.89 | 12.79 | 1.16 |
| internal energy, Y falling (fJ) | -8.731 | -9.861 | 0.89 |
| leakage, input state !A (pW) | 0.06809 | 0.08475 | 0.80 |
| leakage, input state A (pW) | 1.931 | 1.947 | 0.99 |

## Sources

- am_inv_1: lib/amstick__tt_025C_1v80.lib and lib/amstick__ss_025C_1v80.lib, characterized by amstick.characterize from the C-only Magic extraction of the layout built from labs/am_inv_1/am_inv_1.stick. Area: 3 sites of 0.48 x 3.33 um.
- sky130_fd_sc_hd__inv_1: its .subckt in the kit's sky130_fd_sc_hd.spice (no layout parasitics) through the same bench (combined sky130 models, same corners, thresholds and table point); area from the kit's LEF (SIZE). The kit's own Liberty figures are not used.
- Leakage: sum over every supply, body and input source of V x I, one input state per deck, DC operating point with gmin 1e-18 and abstol 1e-15; internal energy: energy from VPWR and VPB over the edge minus 0.5 x C_load x V^2 (docs/characterization.md).
- Written by `python -m amstick datasheet CELL` (the main job runs it); tests/test_datasheet.py regenerates it and judges every figure of both cells against the independent benches of amstick.verify.resim.
