* zr_buf_8 test netlist, flat as extracted, Wp 1.8 um in both stages
.subckt zr_buf_8 A VGND VNB VPB VPWR X
X0 mid A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.252 as=0.477 pd=2.08 ps=4.13
X1 VPWR A mid VPB sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.306 as=0.252 pd=2.14 ps=2.08
X2 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.252 as=0.306 pd=2.08 ps=2.14
X3 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.252 as=0.306 pd=2.08 ps=2.14
X4 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.8 l=0.15
+ ad=0.252 as=0.306 pd=2.08 ps=2.14
X5 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.252 as=0.306 pd=2.08 ps=2.14
X6 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.252 as=0.306 pd=2.08 ps=2.14
X7 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.252 as=0.306 pd=2.08 ps=2.14
X8 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.252 as=0.306 pd=2.08 ps=2.14
X9 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.252 as=0.477 pd=2.08 ps=4.13
X10 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.091 as=0.17225 pd=0.93 ps=1.83
X11 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.091 as=0.1105 pd=0.93 ps=0.99
X12 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.091 as=0.1105 pd=0.93 ps=0.99
X13 VGND mid X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1105 as=0.091 pd=0.99 ps=0.93
X14 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.091 as=0.1105 pd=0.93 ps=0.99
X15 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.091 as=0.1105 pd=0.93 ps=0.99
X16 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.091 as=0.1105 pd=0.93 ps=0.99
X17 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.091 as=0.1105 pd=0.93 ps=0.99
X18 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.091 as=0.1105 pd=0.93 ps=0.99
X19 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.091 as=0.17225 pd=0.93 ps=1.83
C0 A VGND 2.1e-16
C1 A VNB 4.4e-16
C2 mid VGND 3.2e-16
C3 mid VPWR 1.9e-16
C4 mid X 2.6e-16
C5 X VGND 4.9e-16
C6 X VPWR 5.3e-16
C7 VNB VPB 1.7e-15
.ends zr_buf_8
