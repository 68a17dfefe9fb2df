* zr_tiehilo_1 schematic
* A diode-connected nfet holds ng low and a diode-connected pfet holds pg high, so no
* gate is tied to a rail and the cell has one stable state.

.subckt zr_tiehilo_1 HI LO VGND VNB VPB VPWR
XMND ng ng VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNLO LO pg VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPD pg pg VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPHI HI ng VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
