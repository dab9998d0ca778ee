magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 332 1478 704
<< pwell >>
rect 0 0 1440 332
<< scnmos >>
rect 123 72 168 156
rect 222 72 267 156
rect 314 72 359 156
rect 414 72 459 156
rect 614 72 659 156
rect 714 72 759 156
rect 1059 72 1104 156
rect 1159 72 1204 156
rect 1259 72 1304 156
<< scpmoshvt >>
rect 123 390 168 590
rect 314 390 359 590
rect 414 390 459 590
rect 514 390 559 590
rect 614 390 659 590
rect 714 390 759 590
rect 959 390 1004 590
rect 1159 390 1204 590
rect 1259 390 1304 590
<< ndiff >>
rect 67 131 123 156
rect 67 97 79 131
rect 113 97 123 131
rect 67 72 123 97
rect 168 131 222 156
rect 168 97 178 131
rect 212 97 222 131
rect 168 72 222 97
rect 267 72 314 156
rect 359 131 414 156
rect 359 97 369 131
rect 403 97 414 131
rect 359 72 414 97
rect 459 72 614 156
rect 659 131 714 156
rect 659 97 669 131
rect 703 97 714 131
rect 659 72 714 97
rect 759 131 849 156
rect 759 97 803 131
rect 837 97 849 131
rect 759 72 849 97
rect 903 131 1059 156
rect 903 97 915 131
rect 949 97 1059 131
rect 903 72 1059 97
rect 1104 72 1159 156
rect 1204 131 1259 156
rect 1204 97 1214 131
rect 1248 97 1259 131
rect 1204 72 1259 97
rect 1304 131 1394 156
rect 1304 97 1348 131
rect 1382 97 1394 131
rect 1304 72 1394 97
<< pdiff >>
rect 67 575 123 590
rect 67 541 79 575
rect 113 541 123 575
rect 67 507 123 541
rect 67 473 79 507
rect 113 473 123 507
rect 67 439 123 473
rect 67 405 79 439
rect 113 405 123 439
rect 67 390 123 405
rect 168 575 314 590
rect 168 541 178 575
rect 212 541 314 575
rect 168 507 314 541
rect 168 473 178 507
rect 212 473 314 507
rect 168 439 314 473
rect 168 405 178 439
rect 212 405 314 439
rect 168 390 314 405
rect 359 390 414 590
rect 459 575 514 590
rect 459 541 469 575
rect 503 541 514 575
rect 459 507 514 541
rect 459 473 469 507
rect 503 473 514 507
rect 459 439 514 473
rect 459 405 469 439
rect 503 405 514 439
rect 459 390 514 405
rect 559 390 614 590
rect 659 575 714 590
rect 659 541 669 575
rect 703 541 714 575
rect 659 507 714 541
rect 659 473 669 507
rect 703 473 714 507
rect 659 439 714 473
rect 659 405 669 439
rect 703 405 714 439
rect 659 390 714 405
rect 759 575 849 590
rect 759 541 803 575
rect 837 541 849 575
rect 759 507 849 541
rect 759 473 803 507
rect 837 473 849 507
rect 759 439 849 473
rect 759 405 803 439
rect 837 405 849 439
rect 759 390 849 405
rect 903 575 959 590
rect 903 541 915 575
rect 949 541 959 575
rect 903 507 959 541
rect 903 473 915 507
rect 949 473 959 507
rect 903 439 959 473
rect 903 405 915 439
rect 949 405 959 439
rect 903 390 959 405
rect 1004 390 1159 590
rect 1204 575 1259 590
rect 1204 541 1214 575
rect 1248 541 1259 575
rect 1204 507 1259 541
rect 1204 473 1214 507
rect 1248 473 1259 507
rect 1204 439 1259 473
rect 1204 405 1214 439
rect 1248 405 1259 439
rect 1204 390 1259 405
rect 1304 575 1394 590
rect 1304 541 1348 575
rect 1382 541 1394 575
rect 1304 507 1394 541
rect 1304 473 1348 507
rect 1382 473 1394 507
rect 1304 439 1394 473
rect 1304 405 1348 439
rect 1382 405 1394 439
rect 1304 390 1394 405
<< ndiffc >>
rect 79 97 113 131
rect 178 97 212 131
rect 369 97 403 131
rect 669 97 703 131
rect 803 97 837 131
rect 915 97 949 131
rect 1214 97 1248 131
rect 1348 97 1382 131
<< pdiffc >>
rect 79 541 113 575
rect 79 473 113 507
rect 79 405 113 439
rect 178 541 212 575
rect 178 473 212 507
rect 178 405 212 439
rect 469 541 503 575
rect 469 473 503 507
rect 469 405 503 439
rect 669 541 703 575
rect 669 473 703 507
rect 669 405 703 439
rect 803 541 837 575
rect 803 473 837 507
rect 803 405 837 439
rect 915 541 949 575
rect 915 473 949 507
rect 915 405 949 439
rect 1214 541 1248 575
rect 1214 473 1248 507
rect 1214 405 1248 439
rect 1348 541 1382 575
rect 1348 473 1382 507
rect 1348 405 1382 439
<< poly >>
rect 123 590 168 616
rect 314 590 359 616
rect 414 590 459 616
rect 514 590 559 616
rect 614 590 659 616
rect 714 590 759 616
rect 959 590 1004 616
rect 1159 590 1204 616
rect 1259 590 1304 616
rect 123 292 168 390
rect 314 292 359 390
rect 414 292 459 390
rect 514 292 559 390
rect 614 292 659 390
rect 714 292 759 390
rect 959 292 1004 390
rect 1159 292 1204 390
rect 1259 292 1304 390
rect 123 276 267 292
rect 123 242 178 276
rect 212 242 267 276
rect 123 226 267 242
rect 309 276 363 292
rect 309 242 319 276
rect 353 242 363 276
rect 309 226 363 242
rect 409 276 463 292
rect 409 242 419 276
rect 453 242 463 276
rect 409 226 463 242
rect 509 276 563 292
rect 509 242 519 276
rect 553 242 563 276
rect 509 226 563 242
rect 609 276 663 292
rect 609 242 619 276
rect 653 242 663 276
rect 609 226 663 242
rect 709 276 763 292
rect 709 242 719 276
rect 753 242 763 276
rect 709 226 763 242
rect 954 276 1008 292
rect 954 242 964 276
rect 998 242 1008 276
rect 954 226 1008 242
rect 1054 276 1108 292
rect 1054 242 1064 276
rect 1098 242 1108 276
rect 1054 226 1108 242
rect 1154 276 1208 292
rect 1154 242 1164 276
rect 1198 242 1208 276
rect 1154 226 1208 242
rect 1254 276 1308 292
rect 1254 242 1264 276
rect 1298 242 1308 276
rect 1254 226 1308 242
rect 123 156 168 226
rect 222 156 267 226
rect 314 156 359 226
rect 414 156 459 226
rect 614 156 659 226
rect 714 156 759 226
rect 1059 156 1104 226
rect 1159 156 1204 226
rect 1259 156 1304 226
rect 123 46 168 72
rect 222 46 267 72
rect 314 46 359 72
rect 414 46 459 72
rect 614 46 659 72
rect 714 46 759 72
rect 1059 46 1104 72
rect 1159 46 1204 72
rect 1259 46 1304 72
<< polycont >>
rect 178 242 212 276
rect 319 242 353 276
rect 419 242 453 276
rect 519 242 553 276
rect 619 242 653 276
rect 719 242 753 276
rect 964 242 998 276
rect 1064 242 1098 276
rect 1164 242 1198 276
rect 1264 242 1298 276
<< locali >>
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 799 683
rect 833 649 895 683
rect 929 649 991 683
rect 1025 649 1087 683
rect 1121 649 1183 683
rect 1217 649 1279 683
rect 1313 649 1375 683
rect 1409 649 1440 683
rect 79 575 113 591
rect 79 507 113 541
rect 79 439 113 464
rect 79 131 113 405
rect 178 575 212 649
rect 178 507 212 541
rect 178 439 212 473
rect 178 389 212 405
rect 469 575 503 591
rect 469 507 503 538
rect 469 439 503 473
rect 469 389 503 405
rect 669 575 703 649
rect 669 507 703 541
rect 669 439 703 473
rect 669 389 703 405
rect 803 575 837 591
rect 803 507 837 541
rect 803 439 837 473
rect 803 350 837 405
rect 915 575 949 591
rect 915 507 949 541
rect 915 439 949 473
rect 915 389 949 390
rect 1214 575 1248 649
rect 1214 507 1248 541
rect 1214 439 1248 473
rect 1214 389 1248 405
rect 1348 575 1382 591
rect 1348 507 1382 541
rect 1348 439 1382 473
rect 1348 350 1382 405
rect 178 316 553 350
rect 178 276 212 316
rect 519 276 553 316
rect 619 316 837 350
rect 619 276 653 316
rect 162 242 178 276
rect 212 242 228 276
rect 303 242 319 276
rect 353 242 369 276
rect 403 242 419 276
rect 453 242 469 276
rect 503 242 519 276
rect 553 242 569 276
rect 603 242 619 276
rect 653 242 669 276
rect 703 242 719 276
rect 753 242 769 276
rect 79 81 113 97
rect 178 131 212 147
rect 178 17 212 97
rect 369 131 403 147
rect 369 81 403 94
rect 669 131 703 147
rect 669 17 703 97
rect 803 131 837 316
rect 964 316 1382 350
rect 964 276 998 316
rect 948 242 964 276
rect 998 242 1014 276
rect 1048 242 1064 276
rect 1098 242 1114 276
rect 1148 242 1164 276
rect 1198 242 1214 276
rect 1248 242 1264 276
rect 1298 242 1314 276
rect 803 81 837 97
rect 915 131 949 147
rect 1214 131 1248 147
rect 949 94 1025 128
rect 915 81 949 94
rect 1214 17 1248 97
rect 1348 131 1382 316
rect 1348 81 1382 97
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1183 17
rect 1217 -17 1279 17
rect 1313 -17 1375 17
rect 1409 -17 1440 17
<< viali >>
rect 31 649 65 683
rect 127 649 161 683
rect 223 649 257 683
rect 319 649 353 683
rect 415 649 449 683
rect 511 649 545 683
rect 607 649 641 683
rect 703 649 737 683
rect 799 649 833 683
rect 895 649 929 683
rect 991 649 1025 683
rect 1087 649 1121 683
rect 1183 649 1217 683
rect 1279 649 1313 683
rect 1375 649 1409 683
rect 79 473 113 498
rect 79 464 113 473
rect 469 541 503 572
rect 469 538 503 541
rect 915 405 949 424
rect 915 390 949 405
rect 419 242 453 276
rect 719 242 753 276
rect 369 97 403 128
rect 369 94 403 97
rect 1064 242 1098 276
rect 1164 242 1198 276
rect 1264 242 1298 276
rect 915 97 949 128
rect 915 94 949 97
rect 31 -17 65 17
rect 127 -17 161 17
rect 223 -17 257 17
rect 319 -17 353 17
rect 415 -17 449 17
rect 511 -17 545 17
rect 607 -17 641 17
rect 703 -17 737 17
rect 799 -17 833 17
rect 895 -17 929 17
rect 991 -17 1025 17
rect 1087 -17 1121 17
rect 1183 -17 1217 17
rect 1279 -17 1313 17
rect 1375 -17 1409 17
<< metal1 >>
rect 0 683 1440 715
rect 0 649 31 683
rect 65 649 127 683
rect 161 649 223 683
rect 257 649 319 683
rect 353 649 415 683
rect 449 649 511 683
rect 545 649 607 683
rect 641 649 703 683
rect 737 649 799 683
rect 833 649 895 683
rect 929 649 991 683
rect 1025 649 1087 683
rect 1121 649 1183 683
rect 1217 649 1279 683
rect 1313 649 1375 683
rect 1409 649 1440 683
rect 0 617 1440 649
rect 457 572 1204 578
rect 457 538 469 572
rect 503 538 1204 572
rect 457 532 1204 538
rect 67 498 459 504
rect 67 464 79 498
rect 113 464 459 498
rect 67 458 459 464
rect 413 282 459 458
rect 713 282 759 532
rect 903 424 961 430
rect 903 390 915 424
rect 949 390 961 424
rect 903 384 961 390
rect 407 276 465 282
rect 407 242 419 276
rect 453 242 465 276
rect 407 236 465 242
rect 707 276 765 282
rect 707 242 719 276
rect 753 242 765 276
rect 707 236 765 242
rect 713 134 759 236
rect 909 134 955 384
rect 1158 282 1204 532
rect 1052 276 1110 282
rect 1052 242 1064 276
rect 1098 242 1110 276
rect 1052 236 1110 242
rect 1152 276 1210 282
rect 1152 242 1164 276
rect 1198 242 1210 276
rect 1152 236 1210 242
rect 1252 276 1310 282
rect 1252 242 1264 276
rect 1298 242 1310 276
rect 1252 236 1310 242
rect 1058 208 1104 236
rect 1258 208 1304 236
rect 1058 162 1304 208
rect 357 128 759 134
rect 357 94 369 128
rect 403 94 759 128
rect 357 88 759 94
rect 903 128 961 134
rect 903 94 915 128
rect 949 94 961 128
rect 903 88 961 94
rect 0 17 1440 49
rect 0 -17 31 17
rect 65 -17 127 17
rect 161 -17 223 17
rect 257 -17 319 17
rect 353 -17 415 17
rect 449 -17 511 17
rect 545 -17 607 17
rect 641 -17 703 17
rect 737 -17 799 17
rect 833 -17 895 17
rect 929 -17 991 17
rect 1025 -17 1087 17
rect 1121 -17 1183 17
rect 1217 -17 1279 17
rect 1313 -17 1375 17
rect 1409 -17 1440 17
rect 0 -49 1440 -17
<< labels >>
rlabel locali 319 242 353 276 0 D
port 1 nsew signal input
rlabel locali 223 316 257 350 0 GATE
port 2 nsew signal input
rlabel locali 1298 242 1313 276 0 RE
port 3 nsew signal input
rlabel locali 991 94 1025 128 0 Z
port 8 nsew signal output
rlabel metal1 0 -49 1440 49 0 VGND
port 4 nsew ground bidirectional abutment
rlabel metal1 0 617 1440 715 0 VPWR
port 7 nsew power bidirectional abutment
rlabel pwell 31 31 65 65 0 VNB
port 5 nsew ground bidirectional
rlabel nwell 31 601 65 635 0 VPB
port 6 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 1440 666
string LEFclass CORE
string LEFsite unit
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 1440 332
string MASKHINTS_PSDM 0 332 1440 704
<< end >>
