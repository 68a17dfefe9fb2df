* tie cell ports only, for the deck writer
.subckt zr_tiehilo_1 HI LO VGND VNB VPB VPWR
R0 VPWR HI 100
R1 LO VGND 100
.ends zr_tiehilo_1
