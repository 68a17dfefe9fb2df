* Ports of zr_inv_4 split over a continuation line
.subckt zr_inv_4 A VGND VNB
+ VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.835 l=0.15
.ends zr_inv_4
