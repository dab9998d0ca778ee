* am_inv_1: CDL exported from the Hdl21 module am_inv_1 (am_inv_1.py) by amstick.formats.cdl.
* Written from the schematic source, never from layout. W and L in microns
* (the kit models set scale=1e-6).
* stated channel length: 0.15 um (STATED_L of am_inv_1.py)
.SUBCKT am_inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS am_inv_1
