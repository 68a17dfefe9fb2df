* zr_tiehilo_1 schematic
* Each output drives the other device's gate, so no gate is tied to a rail.

.subckt zr_tiehilo_1 HI LO VGND VNB VPB VPWR
XMN LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
