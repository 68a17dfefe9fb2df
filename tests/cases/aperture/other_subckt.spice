* Netlist that holds another cell only

.subckt stub_dfxtp CLK D VGND VNB VPB VPWR Q
Rq Q VGND 10k
.ends
