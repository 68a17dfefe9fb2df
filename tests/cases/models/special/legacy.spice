* Legacy model of the small library
.subckt small_legacy d g s b
R0 d s 1k
.ends
