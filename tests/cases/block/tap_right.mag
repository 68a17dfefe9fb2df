magic
tech sky130A
magscale 1 2
timestamp 1797715197
<< nwell >>
rect -38 544 222 1126
<< psubdiff >>
rect 121 103 155 131
rect 121 41 155 69
<< nsubdiff >>
rect 121 1019 155 1047
rect 121 957 155 985
<< psubdiffcont >>
rect 121 69 155 103
<< nsubdiffcont >>
rect 121 985 155 1019
<< metal1 >>
rect 0 992 184 1184
rect 0 -96 184 96
<< properties >>
string FIXED_BBOX 0 0 184 1088
string LEFclass CORE WELLTAP
string LEFsite zr_site
<< end >>
