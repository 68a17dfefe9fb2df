* Small model library of the model include tests

.lib tt
.param corner_factor=1
.option scale=1.0u
.include small/parameters.spice
.include "small/fets.spice"
.include small/diodes.spice
.param
+ mismatch_factor=1
.endl tt

.lib broken
.param corner_factor=1
.include small/parameters.spice
.include
.endl broken
