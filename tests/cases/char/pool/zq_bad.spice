* zq_bad, a test cell whose bipolar has no model, so ngspice rejects the netlist
.subckt zq_bad VGND VPWR
Q1 VPWR VGND VGND nokit_bjt
.ends zq_bad
