* zr_clkbuf_16 schematic

.subckt zr_clkbuf_16 A VGND VNB VPB VPWR X
* input stage, four fingers
XMN1 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4
XMP1 mid A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 m=4
* output stage, fourteen fingers
XMN2 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.745 l=0.15 m=14
XMP2 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.955 l=0.15 m=14
.ends
