* am_latz_1: CDL exported from the Hdl21 module am_latz_1 (am_latz_1.py) by amstick.formats.cdl.
* Written from the schematic source, never from layout. W and L in microns
* (the kit models set scale=1e-6).
* stated channel length: 0.225 um (STATED_L of am_latz_1.py)
.SUBCKT am_latz_1 D GATE RE VGND VNB VPB VPWR Z
*.PININFO D:I GATE:I RE:I VGND:B VNB:B VPB:B VPWR:B Z:O
XMN0 GATE_B GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.225
XMP0 GATE_B GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.225
XMN1 RE_B RE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.225
XMP1 RE_B RE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.225
XMN2 NI1 GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.225
XMN3 X D NI1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.225
XMP2 PI1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.225
XMP3 X GATE_B PI1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.225
XMN4 Q X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.225
XMP4 Q X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.225
XMN5 NI2 Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.225
XMN6 X GATE_B NI2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.225
XMP5 PI2 Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.225
XMP6 X GATE PI2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.225
XMN7 NI3 X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.225
XMN8 Z RE NI3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.225
XMP7 PI3 X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.225
XMP8 Z RE_B PI3 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.225
.ENDS am_latz_1
