magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 332 710 704
<< pwell >>
rect 0 0 672 332
<< scnmos >>
rect 129 72 159 202
rect 225 72 255 202
rect 417 72 447 202
<< scpmoshvt >>
rect 129 390 159 590
rect 321 390 351 590
rect 417 390 447 590
<< ndiff >>
rect 67 188 129 202
rect 67 154 79 188
rect 113 154 129 188
rect 67 120 129 154
rect 67 86 79 120
rect 113 86 129 120
rect 67 72 129 86
rect 159 188 225 202
rect 159 154 175 188
rect 209 154 225 188
rect 159 120 225 154
rect 159 86 175 120
rect 209 86 225 120
rect 159 72 225 86
rect 255 72 417 202
rect 447 188 557 202
rect 447 154 511 188
rect 545 154 557 188
rect 447 120 557 154
rect 447 86 511 120
rect 545 86 557 120
rect 447 72 557 86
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
rect 159 575 321 590
rect 159 541 175 575
rect 209 541 321 575
rect 159 507 321 541
rect 159 473 175 507
rect 209 473 321 507
rect 159 439 321 473
rect 159 405 175 439
rect 209 405 321 439
rect 159 390 321 405
rect 351 390 417 590
rect 447 575 557 590
rect 447 541 511 575
rect 545 541 557 575
rect 447 507 557 541
rect 447 473 511 507
rect 545 473 557 507
rect 447 439 557 473
rect 447 405 511 439
rect 545 405 557 439
rect 447 390 557 405
<< ndiffc >>
rect 79 154 113 188
rect 79 86 113 120
rect 175 154 209 188
rect 175 86 209 120
rect 511 154 545 188
rect 511 86 545 120
<< pdiffc >>
rect 79 541 113 575
rect 79 473 113 507
rect 79 405 113 439
rect 175 541 209 575
rect 175 473 209 507
rect 175 405 209 439
rect 511 541 545 575
rect 511 473 545 507
rect 511 405 545 439
<< poly >>
rect 129 590 159 616
rect 321 590 351 616
rect 417 590 447 616
rect 129 292 159 390
rect 321 292 351 390
rect 417 292 447 390
rect 129 276 255 292
rect 129 242 175 276
rect 209 242 255 276
rect 129 226 255 242
rect 309 276 363 292
rect 309 242 319 276
rect 353 242 363 276
rect 309 226 363 242
rect 405 276 459 292
rect 405 242 415 276
rect 449 242 459 276
rect 405 226 459 242
rect 129 202 159 226
rect 225 202 255 226
rect 417 202 447 226
rect 129 46 159 72
rect 225 46 255 72
rect 417 46 447 72
<< polycont >>
rect 175 242 209 276
rect 319 242 353 276
rect 415 242 449 276
<< locali >>
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 672 683
rect 79 575 113 591
rect 79 507 113 541
rect 79 439 113 473
rect 79 350 113 405
rect 175 575 209 649
rect 175 507 209 541
rect 175 439 209 473
rect 175 389 209 405
rect 511 575 545 591
rect 511 507 545 541
rect 511 439 545 473
rect 79 316 353 350
rect 79 188 113 316
rect 319 276 353 316
rect 159 242 175 276
rect 209 242 257 276
rect 319 226 353 242
rect 415 276 449 292
rect 415 226 449 242
rect 79 120 113 154
rect 79 70 113 86
rect 175 188 209 204
rect 175 120 209 154
rect 175 17 209 86
rect 511 188 545 405
rect 511 120 545 154
rect 511 70 545 86
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 672 17
<< viali >>
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 319 649 353 683
rect 415 649 449 683
rect 511 649 545 683
rect 607 649 641 683
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
<< metal1 >>
rect 0 683 672 715
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 672 683
rect 0 617 672 649
rect 0 17 672 49
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 672 17
rect 0 -49 672 -17
<< labels >>
rlabel locali 415 242 449 276 0 A
port 1 nsew signal input
rlabel locali 223 242 257 276 0 TE
port 2 nsew signal input
rlabel locali 511 242 545 276 0 Z
port 7 nsew signal output
rlabel metal1 0 -49 672 49 0 VGND
port 3 nsew ground bidirectional abutment
rlabel metal1 0 617 672 715 0 VPWR
port 6 nsew power bidirectional abutment
rlabel pwell 31 31 65 65 0 VNB
port 4 nsew ground bidirectional
rlabel nwell 31 601 65 635 0 VPB
port 5 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 672 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 672 332
string MASKHINTS_PSDM 0 332 672 704
<< end >>
