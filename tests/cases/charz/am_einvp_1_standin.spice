* Stand-in netlist for am_einvp_1, written as text as a fixed input for the
* characterization method's tests (the committed Liberty comes from the C-only extraction). Devices as the
* lab's CDL gives them (nfet_01v8 W 0.65 / pfet_01v8_hvt W 1.0, L 0.15, sizes in um as Magic writes them);
* diffusion areas and the capacitors are round guesses, not extracted values.

.subckt am_einvp_1 A TE VGND VNB VPB VPWR Z
X0 TE_B TE VGND VNB sky130_fd_pr__nfet_01v8 ad=0.18 pd=1.85 as=0.18 ps=1.85 w=0.65 l=0.15
X1 TE_B TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.27 pd=2.55 as=0.27 ps=2.55 w=1 l=0.15
X2 NI TE VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.18 ps=1.85 w=0.65 l=0.15
X3 Z A NI VNB sky130_fd_pr__nfet_01v8 ad=0.18 pd=1.85 as=0.1 ps=1 w=0.65 l=0.15
X4 PI TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.15 pd=1.3 as=0.27 ps=2.55 w=1 l=0.15
X5 Z A PI VPB sky130_fd_pr__pfet_01v8_hvt ad=0.27 pd=2.55 as=0.15 ps=1.3 w=1 l=0.15
C0 Z VGND 0.1f
C1 Z VPWR 0.12f
C2 A Z 0.05f
C3 A VGND 0.15f
C4 TE VGND 0.15f
C5 TE_B VGND 0.2f $ **FLOATING
.ends
