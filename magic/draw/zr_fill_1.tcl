# zr_fill_1 layout

source [file join [file dirname [file normalize [info script]]] common.tcl]

set width [spec::var site_width_um]
set height [spec::var height_um]

start_cell zr_fill_1
rect pwell 0.055 0.055 [expr {$width - 0.055}] 1.50
frame $width {VGND 1 VNB 2 VPB 3 VPWR 4}
finish_cell zr_fill_1 $width $height "CORE SPACER"
quit -noprompt
