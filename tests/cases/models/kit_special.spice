* Latch pass device of the kit flip-flops, as signoff extract writes it
.subckt kit_special d g
X0 d g 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
X1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
