* Mismatch parameter of the special device
.param small_special__slope=0.01
