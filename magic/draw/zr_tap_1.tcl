# zr_tap_1 layout

source [file join [file dirname [file normalize [info script]]] common.tcl]

set width [spec::var site_width_um]
set height [spec::var height_um]

start_cell zr_tap_1

# substrate tap to VGND
rect psd 0.145 0.205 0.315 0.655
rect psc 0.145 0.345 0.315 0.515
rect li 0.145 0.085 0.315 0.595
rect mcon 0.145 0.095 0.315 0.265

# well tap to VPWR
rect nsd 0.145 [expr {$height - 0.655}] 0.315 [expr {$height - 0.205}]
rect nsc 0.145 [expr {$height - 0.515}] 0.315 [expr {$height - 0.345}]
rect li 0.145 [expr {$height - 0.595}] 0.315 [expr {$height - 0.085}]
rect mcon 0.145 [expr {$height - 0.265}] 0.315 [expr {$height - 0.095}]

frame $width {VGND 1 VPWR 2}
finish_cell zr_tap_1 $width $height "CORE WELLTAP"
quit -noprompt
