* Same devices as inverter.spice in capitals, pfet first and continued
.SUBCKT INVERTER2 A Y VGND VNB VPB VPWR
X1 Y A VPWR VPB SKY130_FD_PR__PFET_01V8
+ w=1.835 l=0.15
X0 Y A VGND VNB SKY130_FD_PR__NFET_01V8 w=0.65 l=0.15
X2 Y A VGND VNB SKY130_FD_PR__NFET_01V8 w=0.65 l=0.15
.ENDS
