* Stub with the ports of a flip-flop with reset and both outputs; never simulated

.subckt stub_dfrbp CLK D RESET_B VGND VNB
+ VPB VPWR Q Q_N
Rq Q VGND 10k
Rqn Q_N VPWR 10k
.ends
