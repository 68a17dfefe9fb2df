# zr_inv_4 layout

source [file join [file dirname [file normalize [info script]]] common.tcl]

set width [expr {5 * [spec::var site_width_um]}]
set height [spec::var height_um]
set wn 0.65
set wp 1.70

start_cell zr_inv_4

# nfet row, four fingers
set nbot 0.30
set ntop [expr {$nbot + $wn}]
rect pwell 0.055 0.055 [expr {$width - 0.055}] 1.50
rect ndiff 0.135 $nbot 2.165 $ntop

# pfet row, four fingers
set ptop 4.85
set pbot [expr {$ptop - $wp}]
rect pdiff 0.135 $pbot 2.165 $ptop

# gates and their strap
foreach x {0.475 0.905 1.395 1.825} {
    rect poly [expr {$x - 0.075}] [expr {$nbot - 0.13}] [expr {$x + 0.075}] [expr {$ptop + 0.13}]
}
rect poly 0.40 1.705 1.90 2.035
rect pc 1.065 1.785 1.235 1.955

# source and drain contacts
foreach {x1 x2} {0.175 0.345  0.605 0.775  1.065 1.235  1.525 1.695  1.955 2.125} {
    rect ndc $x1 [expr {$nbot + 0.06}] $x2 [expr {$ntop - 0.06}]
    rect pdc $x1 [expr {$pbot + 0.06}] $x2 [expr {$ptop - 0.06}]
}

# sources to the rails
foreach {x1 x2} {0.175 0.345  1.065 1.235  1.955 2.125} {
    rect li $x1 0.085 $x2 [expr {$ntop + 0.02}]
    rect mcon $x1 0.095 $x2 0.265
    rect li $x1 [expr {$pbot - 0.02}] $x2 [expr {$height - 0.085}]
    rect mcon $x1 [expr {$height - 0.265}] $x2 [expr {$height - 0.095}]
}

# output columns and their strap
foreach {x1 x2} {0.605 0.775  1.525 1.695} {
    rect li $x1 [expr {$nbot - 0.02}] $x2 [expr {$ptop + 0.02}]
    rect mcon $x1 1.105 $x2 1.275
}
rect metal1 0.575 1.045 1.725 1.335

# input column
rect li 1.065 1.36 1.235 2.38

frame $width {VGND 2 VNB 3 VPB 4 VPWR 5}
pin A li 1 input signal 1.065 1.36 1.235 2.38
pin Y li 6 output signal 0.605 1.45 0.775 2.80
finish_cell zr_inv_4 $width $height CORE
quit -noprompt
