* Fets of the small library
.subckt small_nfet d g s b w=1 l=0.15
M0 d g s b small_nmos w=w l=l
.ends small_nfet
.include "nested/bins.spice"
