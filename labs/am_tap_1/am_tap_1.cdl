* am_tap_1: CDL exported from the Hdl21 module am_tap_1 (am_tap_1.py) by amstick.formats.cdl.
* Written from the schematic source, never from layout. W and L in microns
* (the kit models set scale=1e-6).
.SUBCKT am_tap_1 VGND VPWR
*.PININFO VGND:B VPWR:B
.ENDS am_tap_1
