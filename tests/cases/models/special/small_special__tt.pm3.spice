* Special device of the small library
.subckt small_special d g s b
R0 d s {1k * (1 + small_special__slope)}
.ends
