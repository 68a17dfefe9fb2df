* Diodes of the small library
.model small_diode d is=1e-15
