# zr_tiehilo_1 layout

source [file join [file dirname [file normalize [info script]]] common.tcl]

set width [expr {4 * [spec::var site_width_um]}]
set height [spec::var height_um]
set wn 0.42
set wp 0.42

start_cell zr_tiehilo_1

# nfet at the seam, pfet one nwell spacing above
set ntop 2.38
set nbot [expr {$ntop - $wn}]
set pbot 2.90
set ptop [expr {$pbot + $wp}]

# nfet: source, gate, drain on LO
rect pwell 0.055 0.055 [expr {$width - 0.055}] [expr {$ntop + 0.1}]
rect ndiff 0.135 $nbot 0.815 $ntop
rect ndc 0.175 [expr {$nbot + 0.06}] 0.345 [expr {$ntop - 0.06}]
rect ndc 0.605 [expr {$nbot + 0.06}] 0.775 [expr {$ntop - 0.06}]

# pfet to the right: drain on HI, gate, source
rect pdiff 1.025 $pbot 1.705 $ptop
rect pdc 1.065 [expr {$pbot + 0.06}] 1.235 [expr {$ptop - 0.06}]
rect pdc 1.495 [expr {$pbot + 0.06}] 1.665 [expr {$ptop - 0.06}]

# nfet gate, strapped below the row to a contact on HI
rect poly 0.40 1.45 0.55 [expr {$ntop + 0.13}]
rect poly 0.40 1.45 1.315 1.78
rect pc 1.065 1.53 1.235 1.70

# pfet gate, strapped above the row to a contact on LO
rect poly 1.29 [expr {$pbot - 0.13}] 1.44 3.78
rect poly 0.525 3.45 1.44 3.78
rect pc 0.605 3.53 0.775 3.70

# sources to the rails
rect li 0.175 0.085 0.345 [expr {$ntop + 0.02}]
rect mcon 0.175 0.095 0.345 0.265
rect li 1.495 [expr {$pbot - 0.02}] 1.665 [expr {$height - 0.085}]
rect mcon 1.495 [expr {$height - 0.265}] 1.665 [expr {$height - 0.095}]

# outputs, each run to the other device's gate
rect li 0.605 [expr {$nbot - 0.02}] 0.775 3.78
rect li 1.065 1.45 1.235 [expr {$ptop + 0.02}]

frame $width {VGND 3 VNB 4 VPB 5 VPWR 6}
pin HI li 1 output signal 1.065 1.45 1.235 [expr {$ptop + 0.02}]
pin LO li 2 output signal 0.605 [expr {$nbot - 0.02}] 0.775 3.78
finish_cell zr_tiehilo_1 $width $height CORE
quit -noprompt
