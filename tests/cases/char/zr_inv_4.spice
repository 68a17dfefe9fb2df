* trimmed copy of build/extracted/zr_inv_4.spice
.subckt zr_inv_4 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2569 pd=2.115 as=0.48627 ps=4.2 w=1.835 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.1105 pd=0.99 as=0.091 ps=0.93 w=0.65 l=0.15
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.091 pd=0.93 as=0.17225 ps=1.83 w=0.65 l=0.15
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2569 pd=2.115 as=0.31195 ps=2.175 w=1.835 l=0.15
X4 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.091 pd=0.93 as=0.1105 ps=0.99 w=0.65 l=0.15
X5 VPWR A Y VPB sky130_fd_pr__pfet_01v8 ad=0.48627 pd=4.2 as=0.2569 ps=2.115 w=1.835 l=0.15
X6 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.17225 pd=1.83 as=0.091 ps=0.93 w=0.65 l=0.15
X7 VPWR A Y VPB sky130_fd_pr__pfet_01v8 ad=0.31195 pd=2.175 as=0.2569 ps=2.115 w=1.835 l=0.15
Cw0 A VGND 2.0429e-16
Cw1 A VNB 4.6375e-16
Cw14 VPWR Y 5.4273e-16
.ends zr_inv_4
