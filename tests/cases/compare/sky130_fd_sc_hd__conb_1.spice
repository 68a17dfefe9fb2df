* kit tie cell ports only, for the deck writer
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
R0 VPWR HI 100
R1 LO VGND 100
.ends sky130_fd_sc_hd__conb_1
