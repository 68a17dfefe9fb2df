magic
tech sky130A
magscale 1 2
timestamp 1797715197
<< nwell >>
rect -38 544 498 1126
<< pwell >>
rect 11 11 449 496
<< nmos >>
rect 80 346 110 476
rect 166 346 196 476
rect 264 346 294 476
rect 350 346 380 476
<< pmos >>
rect 80 580 110 947
rect 166 580 196 947
rect 264 580 294 947
rect 350 580 380 947
<< ndiff >>
rect 27 464 80 476
rect 27 358 35 464
rect 69 358 80 464
rect 27 346 80 358
rect 110 464 166 476
rect 110 358 121 464
rect 155 358 166 464
rect 110 346 166 358
rect 196 464 264 476
rect 196 358 213 464
rect 247 358 264 464
rect 196 346 264 358
rect 294 464 350 476
rect 294 358 305 464
rect 339 358 350 464
rect 294 346 350 358
rect 380 464 433 476
rect 380 358 391 464
rect 425 358 433 464
rect 380 346 433 358
<< pdiff >>
rect 27 935 80 947
rect 27 592 35 935
rect 69 592 80 935
rect 27 580 80 592
rect 110 935 166 947
rect 110 592 121 935
rect 155 592 166 935
rect 110 580 166 592
rect 196 935 264 947
rect 196 592 213 935
rect 247 592 264 935
rect 196 580 264 592
rect 294 935 350 947
rect 294 592 305 935
rect 339 592 350 935
rect 294 580 350 592
rect 380 935 433 947
rect 380 592 391 935
rect 425 592 433 935
rect 380 580 433 592
<< ndiffc >>
rect 35 358 69 464
rect 121 358 155 464
rect 213 358 247 464
rect 305 358 339 464
rect 391 358 425 464
<< pdiffc >>
rect 35 592 69 935
rect 121 592 155 935
rect 213 592 247 935
rect 305 592 339 935
rect 391 592 425 935
<< poly >>
rect 80 947 110 973
rect 166 947 196 973
rect 264 947 294 973
rect 350 947 380 973
rect 80 476 110 580
rect 166 476 196 580
rect 264 476 294 580
rect 350 476 380 580
rect 80 271 110 346
rect 166 271 196 346
rect 264 271 294 346
rect 350 271 380 346
rect 80 255 380 271
rect 80 221 121 255
rect 155 221 380 255
rect 80 205 380 221
<< polycont >>
rect 121 221 155 255
<< locali >>
rect 35 1069 69 1071
rect 35 935 69 1035
rect 213 1069 247 1071
rect 35 576 69 592
rect 121 935 155 951
rect 121 527 155 592
rect 213 935 247 1035
rect 391 1069 425 1071
rect 213 576 247 592
rect 305 935 339 951
rect 35 464 69 480
rect 35 53 69 358
rect 121 464 155 493
rect 305 527 339 592
rect 391 935 425 1035
rect 391 576 425 592
rect 121 342 155 358
rect 213 464 247 480
rect 121 255 155 307
rect 121 169 155 221
rect 35 17 69 19
rect 213 53 247 358
rect 305 464 339 493
rect 305 342 339 358
rect 391 464 425 480
rect 213 17 247 19
rect 391 53 425 358
rect 391 17 425 19
<< viali >>
rect 35 1035 69 1069
rect 213 1035 247 1069
rect 391 1035 425 1069
rect 121 493 155 527
rect 305 493 339 527
rect 35 19 69 53
rect 213 19 247 53
rect 391 19 425 53
<< metal1 >>
rect 0 1069 460 1184
rect 0 1035 35 1069
rect 69 1035 213 1069
rect 247 1035 391 1069
rect 425 1035 460 1069
rect 0 992 460 1035
rect 115 527 345 539
rect 115 493 121 527
rect 155 493 305 527
rect 339 493 345 527
rect 115 481 345 493
rect 0 53 460 96
rect 0 19 35 53
rect 69 19 213 53
rect 247 19 391 53
rect 425 19 460 53
rect 0 -96 460 19
<< labels >>
flabel metal1 0 -96 460 96 0 FreeSans 160 0 0 0 VGND
port 2 nsew ground bidirectional
flabel pwell 12 108 24 124 0 FreeSans 160 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 4 556 20 572 0 FreeSans 160 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 0 992 460 1184 0 FreeSans 160 0 0 0 VPWR
port 5 nsew power bidirectional
flabel locali 121 169 155 307 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 121 580 155 720 0 FreeSans 160 0 0 0 Y
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 460 1088
string generator magic/draw/zr_inv_4.tcl
string LEFclass CORE
string LEFsite zr_site
string LEFsymmetry X Y
<< end >>
