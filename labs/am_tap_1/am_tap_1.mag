magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 332 134 704
<< psubdiff >>
rect 27 189 69 213
rect 27 155 31 189
rect 65 155 69 189
rect 27 121 69 155
rect 27 87 31 121
rect 65 87 69 121
rect 27 63 69 87
<< nsubdiff >>
rect 27 579 69 603
rect 27 545 31 579
rect 65 545 69 579
rect 27 511 69 545
rect 27 477 31 511
rect 65 477 69 511
rect 27 453 69 477
<< psubdiffcont >>
rect 31 155 65 189
rect 31 87 65 121
<< nsubdiffcont >>
rect 31 545 65 579
rect 31 477 65 511
<< locali >>
rect 0 649 31 683
rect 65 649 96 683
rect 31 579 65 649
rect 31 511 65 545
rect 31 461 65 477
rect 31 189 65 205
rect 31 121 65 155
rect 31 17 65 87
rect 0 -17 31 17
rect 65 -17 96 17
<< viali >>
rect 31 649 65 683
rect 31 -17 65 17
<< metal1 >>
rect 0 683 96 715
rect 0 649 31 683
rect 65 649 96 683
rect 0 617 96 649
rect 0 17 96 49
rect 0 -17 31 17
rect 65 -17 96 17
rect 0 -49 96 -17
<< labels >>
rlabel metal1 0 -49 96 49 0 VGND
port 1 nsew ground bidirectional abutment
rlabel metal1 0 617 96 715 0 VPWR
port 2 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 96 666
string LEFclass CORE WELLTAP
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 408 96 628 0 -38 96 38
string MASKHINTS_PSDM 0 628 96 704 0 38 96 255
<< end >>
