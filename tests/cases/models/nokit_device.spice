* Inverter with a device that no kit section defines
.subckt nokit A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nokit_fet w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.835 l=0.15
.ends
