magic
tech sky130A
magscale 1 2
timestamp 1797715197
<< nwell >>
rect -84 544 84 1126
<< psubdiff >>
rect -17 103 17 131
rect -17 41 17 69
<< nsubdiff >>
rect -17 1019 17 1047
rect -17 957 17 985
<< psubdiffcont >>
rect -17 69 17 103
<< nsubdiffcont >>
rect -17 985 17 1019
<< metal1 >>
rect -46 992 46 1184
rect -46 -96 46 96
<< properties >>
string FIXED_BBOX -46 0 46 1088
string LEFclass CORE WELLTAP
string LEFsite zr_site
<< end >>
