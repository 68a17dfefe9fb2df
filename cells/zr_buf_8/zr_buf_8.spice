* zr_buf_8 schematic

.subckt zr_buf_8 A VGND VNB VPB VPWR X
* input stage, two fingers
XMN1 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
XMP1 mid A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.735 l=0.15 m=2
* output stage, eight fingers
XMN2 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=8
XMP2 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=1.645 l=0.15 m=8
.ends
