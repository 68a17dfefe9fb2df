* Parameters of the small library
.param small_vth0=0.45
