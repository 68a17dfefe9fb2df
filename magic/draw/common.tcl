# Template frame of a row cell

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tcl spec.tcl]
source [file join $root magic draw.tcl]
spec::load

# Draw rails, well and supply ports for a cell of the given width
proc frame {width ports} {
    set height [spec::var height_um]
    set half [expr {[spec::var rail_width_um] / 2.0}]
    set edge [spec::var nwell_edge_um]
    set over [spec::var nwell_overhang_um]

    # rails
    rect metal1 0 -$half $width $half
    rect metal1 0 [expr {$height - $half}] $width [expr {$height + $half}]

    # nwell from the seam to beyond the top edge
    rect nwell -$over $edge [expr {$width + $over}] [expr {$height + $over}]

    # supply ports, given as name and port index
    foreach {port index} $ports {
        switch $port {
            VGND { pin VGND metal1 $index inout ground 0 -$half $width $half }
            VPWR { pin VPWR metal1 $index inout power 0 [expr {$height - $half}] $width [expr {$height + $half}] }
            VPB  { pin VPB nwell $index inout power 0.02 [expr {$edge + 0.06}] 0.1 [expr {$edge + 0.14}] }
            VNB  { pin VNB pwell $index inout ground 0.06 [expr {$half + 0.06}] 0.12 [expr {$half + 0.14}] }
        }
    }
}
