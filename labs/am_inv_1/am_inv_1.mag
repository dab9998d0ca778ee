magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 332 326 704
<< pwell >>
rect 0 0 288 332
<< scnmos >>
rect 129 72 159 202
<< scpmoshvt >>
rect 129 390 159 590
<< ndiff >>
rect 67 188 129 202
rect 67 154 79 188
rect 113 154 129 188
rect 67 120 129 154
rect 67 86 79 120
rect 113 86 129 120
rect 67 72 129 86
rect 159 188 221 202
rect 159 154 175 188
rect 209 154 221 188
rect 159 120 221 154
rect 159 86 175 120
rect 209 86 221 120
rect 159 72 221 86
<< pdiff >>
rect 67 575 129 590
rect 67 541 79 575
rect 113 541 129 575
rect 67 507 129 541
rect 67 473 79 507
rect 113 473 129 507
rect 67 439 129 473
rect 67 405 79 439
rect 113 405 129 439
rect 67 390 129 405
rect 159 575 221 590
rect 159 541 175 575
rect 209 541 221 575
rect 159 507 221 541
rect 159 473 175 507
rect 209 473 221 507
rect 159 439 221 473
rect 159 405 175 439
rect 209 405 221 439
rect 159 390 221 405
<< ndiffc >>
rect 79 154 113 188
rect 79 86 113 120
rect 175 154 209 188
rect 175 86 209 120
<< pdiffc >>
rect 79 541 113 575
rect 79 473 113 507
rect 79 405 113 439
rect 175 541 209 575
rect 175 473 209 507
rect 175 405 209 439
<< poly >>
rect 129 590 159 616
rect 23 286 77 292
rect 129 286 159 390
rect 23 276 159 286
rect 23 242 33 276
rect 67 242 159 276
rect 23 232 159 242
rect 23 226 77 232
rect 129 202 159 232
rect 129 46 159 72
<< polycont >>
rect 33 242 67 276
<< locali >>
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 288 683
rect 79 575 113 649
rect 79 507 113 541
rect 79 439 113 473
rect 79 389 113 405
rect 175 575 209 591
rect 175 507 209 541
rect 175 439 209 473
rect 175 276 209 405
rect 17 242 33 276
rect 67 242 83 276
rect 175 242 257 276
rect 79 188 113 204
rect 79 120 113 154
rect 79 17 113 86
rect 175 188 209 242
rect 175 120 209 154
rect 175 70 209 86
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 288 17
<< viali >>
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
<< metal1 >>
rect 0 683 288 715
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 288 683
rect 0 617 288 649
rect 0 17 288 49
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 288 17
rect 0 -49 288 -17
<< labels >>
rlabel locali 31 242 65 276 0 A
port 1 nsew signal input
rlabel locali 223 242 257 276 0 Y
port 6 nsew signal output
rlabel metal1 0 -49 288 49 0 VGND
port 2 nsew ground bidirectional abutment
rlabel metal1 0 617 288 715 0 VPWR
port 5 nsew power bidirectional abutment
rlabel pwell 31 31 65 65 0 VNB
port 3 nsew ground bidirectional
rlabel nwell 31 601 65 635 0 VPB
port 4 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 288 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_NPC 0 222 87 339
string MASKHINTS_NSDM 0 -38 288 332
string MASKHINTS_PSDM 0 332 288 704
<< end >>
