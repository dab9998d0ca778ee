# The amstick row template

Every number below lives in `amstick/template.py`; the layout generator and every check read it from there.
Lengths are microns. Magic's internal grid for the sky130A tech (magscale 1 2) is 0.005 um, and every number is a
multiple of it.

| item | value | why |
|---|---|---|
| row height | 3.33 | the sky130hs platform's `SITE unit` is 0.48 x 3.33; our cells place in its rows |
| site | 0.48, name `unit` | the same SITE; every cell is a whole number of sites wide |
| met1 tracks | pitch 0.37, offset 0.185, both directions | the platform's `make_tracks.tcl` (met1 `-x_offset 0.185 -x_pitch 0.37 -y_offset 0.185 -y_pitch 0.37`) |
| li1 tracks | x 0.24 + 0.48 k, y 0.185 + 0.37 t | the platform's li1 tracks; signal pins sit on a crossing of them |
| stick columns | 0.24 (half a site) | contacts and gates alternate on columns: contact half-width 0.085 + licon-to-gate 0.055 + half of L 0.15 = 0.215 fits in 0.24 |
| power rails | met1 0.49 wide (y -0.245..0.245 and 3.085..3.575), li1 0.17 wide under it, one mcon per site at x 0.24 + 0.48 k | the width and placement of the sky130hs cells' rails, so the platform's PDN reaches ours the same way |
| n-well | y 1.66 to 3.52, x from -0.19 to width + 0.19 | the hs cells' edge; the overhang past the cell makes wells of abutting and flipped rows merge |
| p-region | below 1.66; `pwell` drawn in Magic under the VNB label | LVS body node of the pull-downs |
| n diffusion | strips start at y 0.36, top at most 1.32 | n-diffusion to n-well spacing 0.34; nsdm (Magic adds 0.125 round diffusion) stays 0.19 or more inside the row so abutting rows keep 0.38 nsdm spacing |
| p diffusion | strips end at y 2.95, bottom at least 1.84 | n-well enclosure of p-diffusion 0.18; hvtp (0.18 round the pull-ups) ends at 3.13, so flipped rows keep the 0.38 hvtp spacing |
| implants | nsdm, psdm and hvtp are written by Magic from the device and diffusion types | neither the stick file nor the generator draws an implant; their edges follow from the diffusion anchors above |
| tap diffusion | p tap y 0.315..0.95, n tap y 2.38..3.015, one site wide | psdm/nsdm of taps in abutting rows keep 0.38 spacing; the p tap stays 0.235 from a neighbour's poly contact (licon.9 + psdm.5a) |
| areaid.standardc (81/4) | the whole cell box | Magic writes it for cells with standard-cell transistors; the generator adds it with KLayout to the GDS of tap and fill cells |
| devices | pull-downs `sky130_fd_pr__nfet_01v8`, pull-ups `sky130_fd_pr__pfet_01v8_hvt` | the project's rule; the netlist check and the LVS check reject any other device |
| poly contact | licon 0.17, poly enclosure 0.08 along x and 0.05 along y, li1 pad 0.33 x 0.17 | licon.8/8a and li.5; the pad meets li1 minimum area 0.0561 exactly |
| diffusion contacts | licon 0.17 at pitch 0.34 along a strip, 0.06 from the strip end | licon.5 |

## Tap policy
Logic cells carry no taps. The tap cell `am_tap_1` (one site) ties the p-region to VGND and the n-well to VPWR.
In every row, tap cells stand at most 25 um apart (`TAP_MAX_DISTANCE`, left edge to left edge) and the first and
last tap cell at most 12.5 um from the row's ends (`TAP_END_DISTANCE`). docs/tap-policy.md gives the measurement
that sets these numbers from the latch-up rules that Magic's `drc(full)` style checks (LU.2, LU.3, nwell.4): the
largest passing gap between two tap cells measured on our cells was 29.28 um (run 2 there).

## Pins
Signal pins are li1 squares on an li1 track crossing; VGND and VPWR are the met1 rails; VPB is a label on the
n-well and VNB on the p-region. Port order in the layout and the CDL is the kit's: inputs, VGND, VNB, VPB, VPWR,
outputs.
