* am_einvp_1: CDL exported from the Hdl21 module am_einvp_1 (am_einvp_1.py) by amstick.formats.cdl.
* Written from the schematic source, never from layout. W and L in microns
* (the kit models set scale=1e-6).
* stated channel length: 0.15 um (STATED_L of am_einvp_1.py)
.SUBCKT am_einvp_1 A TE VGND VNB VPB VPWR Z
*.PININFO A:I TE:I VGND:B VNB:B VPB:B VPWR:B Z:O
XMN2 TE_B TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 TE_B TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN0 NI TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 Z A NI VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 PI TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP1 Z A PI VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS am_einvp_1
