* zq_good, a test cell that leaks 1.8 pA
.subckt zq_good VGND VPWR
R1 VPWR VGND 1e12
.ends zq_good
