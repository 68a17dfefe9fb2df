magic
tech sky130A
magscale 1 2
timestamp 1797715198
<< nwell >>
rect -38 544 130 1126
<< pwell >>
rect 11 11 81 300
<< metal1 >>
rect 0 992 92 1184
rect 0 -96 92 96
<< labels >>
flabel metal1 0 -96 92 96 0 FreeSans 160 0 0 0 VGND
port 1 nsew ground bidirectional
flabel pwell 12 108 24 124 0 FreeSans 160 0 0 0 VNB
port 2 nsew ground bidirectional
flabel nwell 4 556 20 572 0 FreeSans 160 0 0 0 VPB
port 3 nsew power bidirectional
flabel metal1 0 992 92 1184 0 FreeSans 160 0 0 0 VPWR
port 4 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 92 1088
string generator magic/draw/zr_fill_1.tcl
string LEFclass CORE SPACER
string LEFsite zr_site
string LEFsymmetry X Y
<< end >>
