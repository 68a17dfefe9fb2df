* Two stages through a subcircuit of the netlist itself
.subckt stage A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends stage

.subckt pair A Y VGND VNB
Xfirst A mid VGND VNB stage
Xsecond mid Y VGND VNB stage
.ends pair
