* zr_tap_1 schematic
* The nwell tap goes to VPWR and the substrate tap to VGND, so the cell holds no device.

.subckt zr_tap_1 VGND VPWR
.ends
