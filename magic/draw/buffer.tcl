# Two-stage buffer in one row of fingers

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Draw a buffer from two stages, each {fingers nfet_width pfet_width}
proc buffer {name first second} {
    set site [spec::var site_width_um]
    set height [spec::var height_um]
    lassign $first count1 wn1 wp1
    lassign $second count2 wn2 wp2
    if {$count1 % 2 || $count2 % 2} {
        error "$name: finger counts must be even"
    }

    # Drains sit on x tracks two sites apart. Stages of unequal widths get one more
    # site between them, so the diffusion steps at least 0.25 um from either gate.
    set ::drains1 [expr {$count1 / 2}]
    set ::gap [expr {$wn1 == $wn2 && $wp1 == $wp2 ? 0 : 1}]
    set drains1 $::drains1
    set drains [expr {$drains1 + $count2 / 2}]
    set width [expr {(2 * $drains + 1 + $::gap) * $site}]
    set ntop 2.38
    set pbot 2.90
    start_cell $name

    # Diffusion rows, one step between the stages
    set seam_x [expr {([drain $drains1] + [drain [expr {$drains1 + 1}]]) / 2.0}]
    set right [expr {[drain $drains] + 0.555}]
    rect pwell 0.055 0.055 [expr {$width - 0.055}] [expr {$ntop + 0.1}]
    rect ndiff 0.135 [expr {$ntop - $wn1}] $seam_x $ntop
    rect ndiff $seam_x [expr {$ntop - $wn2}] $right $ntop
    rect pdiff 0.135 $pbot $seam_x [expr {$pbot + $wp1}]
    rect pdiff $seam_x $pbot $right [expr {$pbot + $wp2}]

    # Gates and one strap a stage below the nfet row
    for {set k 1} {$k <= $drains} {incr k} {
        set wp [expr {$k <= $drains1 ? $wp1 : $wp2}]
        foreach x [list [expr {[drain $k] - 0.215}] [expr {[drain $k] + 0.215}]] {
            rect poly [expr {$x - 0.075}] 1.025 [expr {$x + 0.075}] [expr {$pbot + $wp + 0.13}]
        }
    }
    rect poly [expr {[drain 1] - 0.29}] 1.025 [expr {[drain $drains1] + 0.29}] 1.355
    rect poly [expr {[drain [expr {$drains1 + 1}]] - 0.29}] 1.025 [expr {[drain $drains] + 0.29}] 1.355

    # Source and drain contacts, short enough for the lower stage at the shared source
    set columns {}
    for {set k 1} {$k <= $drains} {incr k} {
        if {$k == 1} {
            lappend columns [expr {[drain $k] - 0.43}]
        } elseif {$k == $drains1 + 1 && $::gap} {
            lappend columns [expr {[drain [expr {$k - 1}]] + 0.46}] [expr {[drain $k] - 0.46}]
        } else {
            lappend columns [expr {[drain $k] - 0.46}]
        }
        lappend columns [drain $k]
    }
    lappend columns [expr {[drain $drains] + 0.43}]
    foreach x $columns {
        set low [expr {$x < $seam_x - 0.01 ? $wn1 : ($x > $seam_x + 0.01 ? $wn2 : min($wn1, $wn2))}]
        set high [expr {$x < $seam_x - 0.01 ? $wp1 : ($x > $seam_x + 0.01 ? $wp2 : min($wp1, $wp2))}]
        rect ndc [expr {$x - 0.085}] [expr {$ntop - $low + 0.06}] [expr {$x + 0.085}] [expr {$ntop - 0.06}]
        rect pdc [expr {$x - 0.085}] [expr {$pbot + 0.06}] [expr {$x + 0.085}] [expr {$pbot + $high - 0.06}]
    }

    # Sources to the rails
    foreach x $columns {
        if {[is_drain $x $drains]} {
            continue
        }
        rect li [expr {$x - 0.085}] 0.085 [expr {$x + 0.085}] [expr {$ntop + 0.02}]
        rect mcon [expr {$x - 0.085}] 0.095 [expr {$x + 0.085}] 0.265
        rect li [expr {$x - 0.085}] [expr {$pbot - 0.02}] [expr {$x + 0.085}] [expr {$height - 0.085}]
        rect mcon [expr {$x - 0.085}] [expr {$height - 0.265}] [expr {$x + 0.085}] [expr {$height - 0.095}]
    }

    # Drain columns across the seam
    for {set k 1} {$k <= $drains} {incr k} {
        set x [drain $k]
        lassign [expr {$k <= $drains1 ? [list $wn1 $wp1] : [list $wn2 $wp2]}] wn wp
        rect li [expr {$x - 0.085}] [expr {$ntop - $wn - 0.02}] [expr {$x + 0.085}] [expr {$pbot + $wp + 0.02}]
    }

    # Input contact under the first drain
    set x [drain 1]
    rect pc [expr {$x - 0.085}] 1.105 [expr {$x + 0.085}] 1.275
    rect li [expr {$x - 0.085}] 0.845 [expr {$x + 0.085}] [pad_top $wn1 $ntop]

    # Inner net: stage 1 drains strapped at the seam, down to a contact under the first stage 2 drain
    set x [drain [expr {$drains1 + 1}]]
    rect pc [expr {$x - 0.085}] 1.105 [expr {$x + 0.085}] 1.275
    rect li [expr {$x - 0.085}] 0.845 [expr {$x + 0.085}] [pad_top $wn2 $ntop]
    rect mcon [expr {$x - 0.085}] 1.105 [expr {$x + 0.085}] 1.275
    rect metal1 [expr {$x - 0.145}] 1.045 [expr {$x + 0.145}] 2.695
    for {set k 1} {$k <= $drains1} {incr k} {
        rect mcon [expr {[drain $k] - 0.085}] 2.465 [expr {[drain $k] + 0.085}] 2.635
    }
    rect metal1 [expr {[drain 1] - 0.115}] 2.405 [expr {$x + 0.145}] 2.695

    # Output drains strapped in the pfet row
    for {set k [expr {$drains1 + 1}]} {$k <= $drains} {incr k} {
        rect mcon [expr {[drain $k] - 0.085}] 3.485 [expr {[drain $k] + 0.085}] 3.655
    }
    rect metal1 [expr {$x - 0.115}] 3.425 [expr {[drain $drains] + 0.115}] 3.715

    frame $width {VGND 2 VNB 3 VPB 4 VPWR 5}
    set x [drain 1]
    pin A li 1 input signal [expr {$x - 0.085}] 0.845 [expr {$x + 0.085}] [pad_top $wn1 $ntop]
    set x [drain $drains]
    pin X li 6 output signal [expr {$x - 0.085}] [expr {$ntop - $wn2 - 0.02}] [expr {$x + 0.085}] [expr {$pbot + $wp2 + 0.02}]
    finish_cell $name $width $height CORE
}

# Centre of drain k, on an x track
proc drain {k} {
    set site [spec::var site_width_um]
    set shift [expr {$k > $::drains1 ? $::gap : 0}]
    return [expr {[spec::var pin_x_offset_um] + (2 * $k - 1 + $shift) * $site}]
}

# Tell a drain column from a source column
proc is_drain {x drains} {
    for {set k 1} {$k <= $drains} {incr k} {
        if {abs($x - [drain $k]) < 0.001} {
            return 1
        }
    }
    return 0
}

# Top of a gate contact pad, one li space below the drain column above it
proc pad_top {wn ntop} {
    return [expr {min(1.535, $ntop - $wn - 0.02 - 0.17)}]
}
