* zr_fill_1 schematic

.subckt zr_fill_1 VGND VNB VPB VPWR
.ends
