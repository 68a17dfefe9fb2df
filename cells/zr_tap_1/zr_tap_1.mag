magic
tech sky130A
magscale 1 2
timestamp 1797715197
<< nwell >>
rect -38 544 130 1126
<< psubdiff >>
rect 29 103 63 131
rect 29 41 63 69
<< nsubdiff >>
rect 29 1019 63 1047
rect 29 957 63 985
<< psubdiffcont >>
rect 29 69 63 103
<< nsubdiffcont >>
rect 29 985 63 1019
<< locali >>
rect 29 1069 63 1071
rect 29 1019 63 1035
rect 29 969 63 985
rect 29 103 63 119
rect 29 53 63 69
rect 29 17 63 19
<< viali >>
rect 29 1035 63 1069
rect 29 19 63 53
<< metal1 >>
rect 0 1069 92 1184
rect 0 1035 29 1069
rect 63 1035 92 1069
rect 0 992 92 1035
rect 0 53 92 96
rect 0 19 29 53
rect 63 19 92 53
rect 0 -96 92 19
<< labels >>
flabel metal1 0 -96 92 96 0 FreeSans 160 0 0 0 VGND
port 1 nsew ground bidirectional
flabel metal1 0 992 92 1184 0 FreeSans 160 0 0 0 VPWR
port 2 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 92 1088
string generator magic/draw/zr_tap_1.tcl
string LEFclass CORE WELLTAP
string LEFsite zr_site
string LEFsymmetry X Y
<< end >>
