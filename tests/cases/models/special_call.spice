* Special device of the small library, called through X
.subckt special_call d g
X0 d g 0 0 small_special w=1
.ends
