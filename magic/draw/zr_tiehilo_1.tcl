# zr_tiehilo_1 layout

source [file join [file dirname [file normalize [info script]]] common.tcl]

set width [expr {3 * [spec::var site_width_um]}]
set height [spec::var height_um]
set wn 0.42
set wp 0.42

start_cell zr_tiehilo_1

# Rows at the seam, one nwell spacing apart
set ntop 2.38
set nbot [expr {$ntop - $wn}]
set pbot 2.90
set ptop [expr {$pbot + $wp}]

# nfet row: LO drain, source, diode drain on ng
rect pwell 0.055 0.055 [expr {$width - 0.055}] [expr {$ntop + 0.1}]
rect ndiff 0.135 $nbot 1.245 $ntop
foreach {x1 x2} {0.175 0.345  0.605 0.775  1.035 1.205} {
    rect ndc $x1 [expr {$nbot + 0.06}] $x2 [expr {$ntop - 0.06}]
}

# pfet row: diode drain on pg, source, HI drain
rect pdiff 0.135 $pbot 1.245 $ptop
foreach {x1 x2} {0.175 0.345  0.605 0.775  1.035 1.205} {
    rect pdc $x1 [expr {$pbot + 0.06}] $x2 [expr {$ptop - 0.06}]
}

# Gate on pg through both rows, contacted above the pfet row. Both gate contacts sit
# 0.235 um in from the sides, so their npc keeps its spacing to a neighbour's.
rect poly 0.40 [expr {$nbot - 0.13}] 0.55 3.81
rect poly 0.185 3.48 0.55 3.81
rect pc 0.235 3.56 0.405 3.73

# Gate on ng through both rows, contacted below the nfet row
rect poly 0.83 1.45 0.98 [expr {$ptop + 0.13}]
rect poly 0.83 1.45 1.195 1.78
rect pc 0.975 1.53 1.145 1.70

# Sources to the rails
rect li 0.605 0.085 0.775 [expr {$ntop + 0.02}]
rect mcon 0.605 0.095 0.775 0.265
rect li 0.605 [expr {$pbot - 0.02}] 0.775 [expr {$height - 0.085}]
rect mcon 0.605 [expr {$height - 0.265}] 0.775 [expr {$height - 0.095}]

# Diodes: each drain to its own gate contact
rect li 1.035 1.45 1.205 [expr {$ntop + 0.02}]
rect li 0.975 1.45 1.205 1.78
rect li 0.175 [expr {$pbot - 0.02}] 0.345 3.81
rect li 0.175 3.48 0.405 3.81

# Outputs, widened to centre on x tracks
rect li 0.115 0.85 0.345 [expr {$ntop + 0.02}]
rect li 1.035 [expr {$pbot - 0.02}] 1.265 4.50

frame $width {VGND 3 VNB 4 VPB 5 VPWR 6}
pin HI li 1 output signal 1.035 [expr {$pbot - 0.02}] 1.265 4.50
pin LO li 2 output signal 0.115 0.85 0.345 [expr {$ntop + 0.02}]
finish_cell zr_tiehilo_1 $width $height CORE
quit -noprompt
