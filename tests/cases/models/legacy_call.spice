* Legacy device of the small library, called through X
.subckt legacy_call d g
X0 d g 0 0 small_legacy w=1
.ends
