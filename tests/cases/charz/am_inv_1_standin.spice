* Stand-in netlist for am_inv_1, written as text as a fixed input for the
* characterization method's tests (the committed Liberty comes from the C-only extraction). Devices as the lab specifies
* (nfet_01v8 W 0.65 / pfet_01v8_hvt W 1.0, L 0.15, sizes in um as Magic writes them);
* diffusion areas and the capacitors are round guesses, not extracted values.

.subckt am_inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.18 pd=1.85 as=0.18 ps=1.85 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.27 pd=2.55 as=0.27 ps=2.55 w=1 l=0.15
C0 Y VGND 0.1f
C1 Y VPWR 0.12f
C2 A Y 0.05f
C3 A VGND 0.15f
.ends
