magic
tech sky130A
magscale 1 2
timestamp 1797724093
<< nwell >>
rect -38 544 406 1126
<< pwell >>
rect 11 11 357 496
<< nmos >>
rect 80 392 110 476
<< pmos >>
rect 258 580 288 664
<< ndiff >>
rect 27 464 80 476
rect 27 404 35 464
rect 69 404 80 464
rect 27 392 80 404
rect 110 464 163 476
rect 110 404 121 464
rect 155 404 163 464
rect 110 392 163 404
<< pdiff >>
rect 205 652 258 664
rect 205 592 213 652
rect 247 592 258 652
rect 205 580 258 592
rect 288 652 341 664
rect 288 592 299 652
rect 333 592 341 652
rect 288 580 341 592
<< ndiffc >>
rect 35 404 69 464
rect 121 404 155 464
<< pdiffc >>
rect 213 592 247 652
rect 299 592 333 652
<< poly >>
rect 105 740 288 756
rect 105 706 121 740
rect 155 706 288 740
rect 105 690 288 706
rect 258 664 288 690
rect 258 554 288 580
rect 80 476 110 502
rect 80 356 110 392
rect 80 340 263 356
rect 80 306 213 340
rect 247 306 263 340
rect 80 290 263 306
<< polycont >>
rect 121 706 155 740
rect 213 306 247 340
<< locali >>
rect 299 1069 333 1071
rect 121 740 155 756
rect 35 464 69 480
rect 35 53 69 404
rect 121 464 155 706
rect 121 388 155 404
rect 213 652 247 668
rect 213 340 247 592
rect 299 652 333 1035
rect 299 576 333 592
rect 213 290 247 306
rect 35 17 69 19
<< viali >>
rect 299 1035 333 1069
rect 35 19 69 53
<< metal1 >>
rect 0 1069 368 1184
rect 0 1035 299 1069
rect 333 1035 368 1069
rect 0 992 368 1035
rect 0 53 368 96
rect 0 19 35 53
rect 69 19 368 53
rect 0 -96 368 19
<< labels >>
flabel metal1 0 -96 368 96 0 FreeSans 160 0 0 0 VGND
port 3 nsew ground bidirectional
flabel pwell 12 108 24 124 0 FreeSans 160 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 4 556 20 572 0 FreeSans 160 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 0 992 368 1184 0 FreeSans 160 0 0 0 VPWR
port 6 nsew power bidirectional
flabel locali 213 290 247 668 0 FreeSans 160 0 0 0 HI
port 1 nsew signal output
flabel locali 121 388 155 756 0 FreeSans 160 0 0 0 LO
port 2 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 368 1088
string generator magic/draw/zr_tiehilo_1.tcl
string LEFclass CORE
string LEFsite zr_site
string LEFsymmetry X Y
<< end >>
