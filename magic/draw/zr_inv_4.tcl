# zr_inv_4 layout

source [file join [file dirname [file normalize [info script]]] common.tcl]

set width [expr {5 * [spec::var site_width_um]}]
set height [spec::var height_um]
set wn 0.65
set wp 1.835

start_cell zr_inv_4

# Both rows sit at the seam, one nwell spacing apart, to keep the gate poly short.
set ntop 2.38
set nbot [expr {$ntop - $wn}]
set pbot 2.90
set ptop [expr {$pbot + $wp}]

# nfet row, four fingers
rect pwell 0.055 0.055 [expr {$width - 0.055}] [expr {$ntop + 0.1}]
rect ndiff 0.135 $nbot 2.165 $ntop

# pfet row, four fingers
rect pdiff 0.135 $pbot 2.165 $ptop

# gates and their strap below the nfet row
foreach x {0.475 0.905 1.395 1.825} {
    rect poly [expr {$x - 0.075}] 1.025 [expr {$x + 0.075}] [expr {$ptop + 0.13}]
}
rect poly 0.40 1.025 1.90 1.355
rect pc 0.605 1.105 0.775 1.275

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

# output columns and their strap across the seam
foreach {x1 x2} {0.605 0.775  1.525 1.695} {
    rect li $x1 [expr {$nbot - 0.02}] $x2 [expr {$ptop + 0.02}]
    rect mcon $x1 2.465 $x2 2.635
}
rect metal1 0.575 2.405 1.725 2.695

# input column under the output
rect li 0.605 0.845 0.775 1.535

frame $width {VGND 2 VNB 3 VPB 4 VPWR 5}
pin A li 1 input signal 0.605 0.845 0.775 1.535
pin Y li 6 output signal 0.605 2.90 0.775 3.60
finish_cell zr_inv_4 $width $height CORE
quit -noprompt
