* Fet subcircuit of the small library, called through X
.subckt fet_call d g
X0 d g 0 0 small_nfet w=2
.ends
