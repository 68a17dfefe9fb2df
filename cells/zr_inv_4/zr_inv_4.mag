magic
tech sky130A
magscale 1 2
timestamp 1797713972
<< nwell >>
rect -38 544 498 1126
<< pwell >>
rect 11 11 449 300
<< nmos >>
rect 80 60 110 190
rect 166 60 196 190
rect 264 60 294 190
rect 350 60 380 190
<< pmos >>
rect 80 630 110 970
rect 166 630 196 970
rect 264 630 294 970
rect 350 630 380 970
<< ndiff >>
rect 27 178 80 190
rect 27 72 35 178
rect 69 72 80 178
rect 27 60 80 72
rect 110 178 166 190
rect 110 72 121 178
rect 155 72 166 178
rect 110 60 166 72
rect 196 178 264 190
rect 196 72 213 178
rect 247 72 264 178
rect 196 60 264 72
rect 294 178 350 190
rect 294 72 305 178
rect 339 72 350 178
rect 294 60 350 72
rect 380 178 433 190
rect 380 72 391 178
rect 425 72 433 178
rect 380 60 433 72
<< pdiff >>
rect 27 958 80 970
rect 27 642 35 958
rect 69 642 80 958
rect 27 630 80 642
rect 110 958 166 970
rect 110 642 121 958
rect 155 642 166 958
rect 110 630 166 642
rect 196 958 264 970
rect 196 642 213 958
rect 247 642 264 958
rect 196 630 264 642
rect 294 958 350 970
rect 294 642 305 958
rect 339 642 350 958
rect 294 630 350 642
rect 380 958 433 970
rect 380 642 391 958
rect 425 642 433 958
rect 380 630 433 642
<< ndiffc >>
rect 35 72 69 178
rect 121 72 155 178
rect 213 72 247 178
rect 305 72 339 178
rect 391 72 425 178
<< pdiffc >>
rect 35 642 69 958
rect 121 642 155 958
rect 213 642 247 958
rect 305 642 339 958
rect 391 642 425 958
<< poly >>
rect 80 970 110 996
rect 166 970 196 996
rect 264 970 294 996
rect 350 970 380 996
rect 80 407 110 630
rect 166 407 196 630
rect 264 407 294 630
rect 350 407 380 630
rect 80 391 380 407
rect 80 357 213 391
rect 247 357 380 391
rect 80 341 380 357
rect 80 190 110 341
rect 166 190 196 341
rect 264 190 294 341
rect 350 190 380 341
rect 80 34 110 60
rect 166 34 196 60
rect 264 34 294 60
rect 350 34 380 60
<< polycont >>
rect 213 357 247 391
<< locali >>
rect 35 1069 69 1071
rect 35 958 69 1035
rect 213 1069 247 1071
rect 35 626 69 642
rect 121 958 155 974
rect 121 255 155 642
rect 213 958 247 1035
rect 391 1069 425 1071
rect 213 626 247 642
rect 305 958 339 974
rect 213 391 247 476
rect 213 272 247 357
rect 35 178 69 194
rect 35 53 69 72
rect 121 178 155 221
rect 305 255 339 642
rect 391 958 425 1035
rect 391 626 425 642
rect 121 56 155 72
rect 213 178 247 194
rect 35 17 69 19
rect 213 53 247 72
rect 305 178 339 221
rect 305 56 339 72
rect 391 178 425 194
rect 213 17 247 19
rect 391 53 425 72
rect 391 17 425 19
<< viali >>
rect 35 1035 69 1069
rect 213 1035 247 1069
rect 391 1035 425 1069
rect 121 221 155 255
rect 305 221 339 255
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
rect 115 255 345 267
rect 115 221 121 255
rect 155 221 305 255
rect 339 221 345 255
rect 115 209 345 221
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
flabel locali 213 272 247 476 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel locali 121 290 155 560 0 FreeSans 160 0 0 0 Y
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 460 1088
string generator magic/draw/zr_inv_4.tcl
string LEFclass CORE
string LEFsite zr_site
string LEFsymmetry X Y
<< end >>
