* am_fill_1: CDL exported from the Hdl21 module am_fill_1 (am_fill_1.py) by amstick.formats.cdl.
* Written from the schematic source, never from layout. W and L in microns
* (the kit models set scale=1e-6).
.SUBCKT am_fill_1 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
.ENDS am_fill_1
