* Binned model of the small fets, which includes its parent again
.model small_nmos.0 nmos level=1 vto=small_vth0
.model small_nmos.1 nmos level=1 vto=small_vth0
.include "../fets.spice"
