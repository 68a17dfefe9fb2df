* One device of each type that the model include serves
.subckt devices nfet_drain pfet_drain hvt_drain vpwr
Xnfet nfet_drain vpwr 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xpfet pfet_drain 0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xhvt hvt_drain 0 vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
