* Fet of a binned model, called directly and through its subcircuit
.subckt mos d g s
M0 d g s s small_nmos w=1 l=0.15
.ends
