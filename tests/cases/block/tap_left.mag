magic
tech sky130A
magscale 1 2
timestamp 1797715197
<< nwell >>
rect -38 544 222 1126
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
<< metal1 >>
rect 0 992 184 1184
rect 0 -96 184 96
<< properties >>
string FIXED_BBOX 0 0 184 1088
string LEFclass CORE WELLTAP
string LEFsite zr_site
<< end >>
