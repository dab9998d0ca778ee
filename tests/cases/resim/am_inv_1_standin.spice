* Stand-in netlist of am_inv_1 for the re-simulation bench's own tests (written as text, not extracted).
* Devices as the lab specifies them; diffusion areas and perimeters as a one-finger layout with
* 0.29 um contacted source/drain strips would give; two lumped wiring capacitors.
.subckt am_inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.88 as=0.1885 ps=1.88 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 Y VGND 0.35f
C1 A VGND 0.12f
.ends
