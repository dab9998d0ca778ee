* Input written as text for tests/test_netlist.py: the am_inv_1 netlist spelled with continuation
* lines, lower- and upper-case dot-cards, inline $ comments, a comment line inside a continued
* card, a parasitic C card and top-level .option / .end cards.
.option scale=1e-6
.subckt am_inv_1 A VGND VNB
+ VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 $ pull-down
+ w=0.65
* comment between a card and its continuation
+ l=0.15
xmp0 Y A VPWR VPB
+ sky130_fd_pr__pfet_01v8_hvt w = 1.0 l = 0.15
C0 Y VGND 0.1f
.ENDS AM_INV_1
.end
