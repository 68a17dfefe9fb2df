magic
tech sky130A
magscale 1 2
timestamp 1797728768
<< nwell >>
rect -38 544 314 1126
<< pwell >>
rect 11 11 265 496
<< nmos >>
rect 80 392 110 476
rect 166 392 196 476
<< pmos >>
rect 80 580 110 664
rect 166 580 196 664
<< ndiff >>
rect 27 464 80 476
rect 27 404 35 464
rect 69 404 80 464
rect 27 392 80 404
rect 110 464 166 476
rect 110 404 121 464
rect 155 404 166 464
rect 110 392 166 404
rect 196 464 249 476
rect 196 404 207 464
rect 241 404 249 464
rect 196 392 249 404
<< pdiff >>
rect 27 652 80 664
rect 27 592 35 652
rect 69 592 80 652
rect 27 580 80 592
rect 110 652 166 664
rect 110 592 121 652
rect 155 592 166 652
rect 110 580 166 592
rect 196 652 249 664
rect 196 592 207 652
rect 241 592 249 652
rect 196 580 249 592
<< ndiffc >>
rect 35 404 69 464
rect 121 404 155 464
rect 207 404 241 464
<< pdiffc >>
rect 35 592 69 652
rect 121 592 155 652
rect 207 592 241 652
<< poly >>
rect 37 746 110 762
rect 37 712 47 746
rect 81 712 110 746
rect 37 696 110 712
rect 80 664 110 696
rect 166 664 196 690
rect 80 476 110 580
rect 166 476 196 580
rect 80 366 110 392
rect 166 356 196 392
rect 166 340 239 356
rect 166 306 195 340
rect 229 306 239 340
rect 166 290 239 306
<< polycont >>
rect 47 712 81 746
rect 195 306 229 340
<< locali >>
rect 121 1069 155 1071
rect 35 746 81 762
rect 35 712 47 746
rect 35 696 81 712
rect 35 652 69 696
rect 35 576 69 592
rect 121 652 155 1035
rect 121 576 155 592
rect 207 652 253 900
rect 241 592 253 652
rect 207 576 253 592
rect 23 464 69 480
rect 23 404 35 464
rect 23 170 69 404
rect 121 464 155 480
rect 121 53 155 404
rect 207 464 241 480
rect 207 356 241 404
rect 195 340 241 356
rect 229 306 241 340
rect 195 290 241 306
rect 121 17 155 19
<< viali >>
rect 121 1035 155 1069
rect 121 19 155 53
<< metal1 >>
rect 0 1069 276 1184
rect 0 1035 121 1069
rect 155 1035 276 1069
rect 0 992 276 1035
rect 0 53 276 96
rect 0 19 121 53
rect 155 19 276 53
rect 0 -96 276 19
<< labels >>
flabel metal1 0 -96 276 96 0 FreeSans 160 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell 12 108 24 124 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 4 556 20 572 0 FreeSans 160 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 0 992 276 1184 0 FreeSans 160 0 0 0 VPWR
port 6 nsew power bidirectional
flabel locali 207 576 253 900 0 FreeSans 160 0 0 0 HI
port 1 nsew signal output
flabel locali 23 170 69 480 0 FreeSans 160 0 0 0 LO
port 2 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 276 1088
string generator magic/draw/zr_tiehilo_1.tcl
string LEFclass CORE
string LEFsite zr_site
string LEFsymmetry X Y
<< end >>
