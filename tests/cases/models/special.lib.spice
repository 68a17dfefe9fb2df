* Small model library whose section reads a corner file, for the special device tests

.lib tt
.param corner_factor=1
.include small/parameters.spice
.include special/corner_tt.spice
.endl tt
