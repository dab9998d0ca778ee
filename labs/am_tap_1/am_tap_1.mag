magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 332 134 704
<< psubdiff >>
rect 0 177 96 190
rect 0 143 31 177
rect 65 143 96 177
rect 0 109 96 143
rect 0 75 31 109
rect 65 75 96 109
rect 0 63 96 75
<< nsubdiff >>
rect 0 590 96 603
rect 0 556 31 590
rect 65 556 96 590
rect 0 522 96 556
rect 0 488 31 522
rect 65 488 96 522
rect 0 476 96 488
<< psubdiffcont >>
rect 31 143 65 177
rect 31 75 65 109
<< nsubdiffcont >>
rect 31 556 65 590
rect 31 488 65 522
<< locali >>
rect 0 649 31 683
rect 65 649 96 683
rect 31 590 65 649
rect 31 522 65 556
rect 31 472 65 488
rect 31 177 65 193
rect 31 109 65 143
rect 31 17 65 75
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
<< end >>
