# Pin access check of cells on the track grid

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spec.tcl]
source [file join $root tcl gds.tcl]

namespace eval pins {
    variable gds_layers {li1 67/20 mcon 67/44 met1 68/20}
    variable label_layers {67/5 li1 68/5 met1}
}

proc pins::fail {message} {
    error "pins: $message"
}

proc pins::read_text {path} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Lengths in nm
proc pins::nm {value} {
    return [expr {round($value * 1000)}]
}

proc pins::um {value} {
    return [format %.3f [expr {$value / 1000.0}]]
}

# Pins and obstructions of one macro, rectangles in nm by layer
proc pins::read_lef {path cell} {
    set text [read_text $path]
    set inside 0
    set found 0
    set pin ""
    set port 0
    set obs 0
    set layer ""
    set pins {}
    set obstructions {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {[^\s;]+} [regsub {#.*$} $line ""]]
        if {![llength $words]} {
            continue
        }
        set keyword [lindex $words 0]
        if {$keyword eq "MACRO"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            continue
        }
        if {!$inside} {
            continue
        }
        set where "line $number of $path"
        switch -- $keyword {
            PIN {
                set pin [lindex $words 1]
                dict set pins $pin [dict create use "" direction "" rects {}]
            }
            USE - DIRECTION {
                if {$pin ne "" && !$port} {
                    dict set pins $pin [string tolower $keyword] [lindex $words 1]
                }
            }
            PORT {
                if {$pin eq ""} {
                    fail "PORT outside a PIN at $where"
                }
                set port 1
                set layer ""
            }
            OBS {
                set obs 1
                set layer ""
            }
            LAYER {
                if {!$port && !$obs} {
                    fail "LAYER outside a PORT or OBS at $where"
                }
                set layer [lindex $words 1]
            }
            RECT {
                if {$layer eq "" || [llength $words] != 5} {
                    fail "unreadable RECT at $where: [string trim $line]"
                }
                set rect {}
                foreach value [lrange $words 1 4] {
                    if {![string is double -strict $value]} {
                        fail "unreadable RECT at $where: [string trim $line]"
                    }
                    lappend rect [nm $value]
                }
                lassign $rect x1 y1 x2 y2
                set rect [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
                if {$obs} {
                    dict lappend obstructions $layer $rect
                } else {
                    set rects [dict get $pins $pin rects]
                    dict lappend rects $layer $rect
                    dict set pins $pin rects $rects
                }
            }
            POLYGON - PATH - VIA {
                fail "$keyword at $where, which the check does not read"
            }
            END {
                set name [lindex $words 1]
                if {$name eq ""} {
                    if {$port} {
                        set port 0
                    } elseif {$obs} {
                        set obs 0
                    } else {
                        fail "END without a name at $where"
                    }
                } elseif {$name eq $pin} {
                    set pin ""
                } elseif {$name eq $cell} {
                    set inside 0
                    set found 1
                }
            }
        }
    }
    if {!$found} {
        fail "$path holds no complete MACRO $cell"
    }
    return [dict create pins $pins obs $obstructions]
}

# L1M1 vias and the met1 spacing table of the technology LEF
proc pins::read_tech {path} {
    set text [read_text $path]
    set vias {}
    set via ""
    set layer ""
    set section ""
    set spacing {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {[^\s;]+} [regsub {#.*$} $line ""]]
        set keyword [lindex $words 0]
        if {$keyword eq "VIA" && [string match L1M1_* [lindex $words 1]]} {
            set via [lindex $words 1]
            set layer ""
            continue
        }
        if {$keyword eq "LAYER" && $via eq "" && [llength $words] == 2} {
            set section [lindex $words 1]
            continue
        }
        if {$via ne ""} {
            switch -- $keyword {
                LAYER {
                    set layer [lindex $words 1]
                }
                RECT {
                    if {$layer eq "" || [llength $words] != 5} {
                        fail "unreadable RECT of $via at line $number of $path"
                    }
                    dict set vias $via $layer [lmap value [lrange $words 1 4] {nm $value}]
                }
                END {
                    set via ""
                }
            }
            continue
        }
        if {$section eq "met1"} {
            if {$keyword eq "END"} {
                set section ""
            } elseif {$keyword eq "WIDTH" && [llength $words] == 3} {
                lassign $words - width value
                if {![string is double -strict $width] || ![string is double -strict $value]} {
                    fail "unreadable met1 spacing at line $number of $path"
                }
                lappend spacing [list [nm $width] [nm $value]]
            }
        }
    }
    if {![llength $vias]} {
        fail "$path defines no L1M1 via"
    }
    dict for {name shapes} $vias {
        foreach needed {li1 mcon met1} {
            if {![dict exists $shapes $needed]} {
                fail "via $name of $path has no $needed rectangle"
            }
        }
    }
    if {![llength $spacing]} {
        fail "$path gives no met1 spacing table"
    }
    return [dict create vias $vias spacing $spacing]
}

# Spacing to a met1 shape, by the width of its smaller side
proc pins::spacing_to {table rect} {
    lassign $rect x1 y1 x2 y2
    set width [expr {min($x2 - $x1, $y2 - $y1)}]
    set result 0
    foreach entry $table {
        lassign $entry threshold value
        if {$width >= $threshold} {
            set result [expr {max($result, $value)}]
        }
    }
    return $result
}

proc pins::distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0, $bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max(0, $by1 - $ay2, $ay1 - $by2)}]
    return [expr {sqrt(double($dx) * $dx + double($dy) * $dy)}]
}

# Whether the union of RECTS covers BOX
proc pins::covers {rects box} {
    lassign $box bx1 by1 bx2 by2
    set xs [list $bx1 $bx2]
    set ys [list $by1 $by2]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        foreach x [list $x1 $x2] {
            if {$x > $bx1 && $x < $bx2} {
                lappend xs $x
            }
        }
        foreach y [list $y1 $y2] {
            if {$y > $by1 && $y < $by2} {
                lappend ys $y
            }
        }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        foreach bottom [lrange $ys 0 end-1] top [lrange $ys 1 end] {
            set x [expr {($left + $right) / 2.0}]
            set y [expr {($bottom + $top) / 2.0}]
            set hit 0
            foreach rect $rects {
                lassign $rect x1 y1 x2 y2
                if {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2} {
                    set hit 1
                    break
                }
            }
            if {!$hit} {
                return 0
            }
        }
    }
    return 1
}

# Offset of VALUE from the nearest track line in nm, from the lower line when halfway
proc pins::track_offset {value offset pitch} {
    set index [expr {int(ceil(double($value - $offset) / $pitch - 0.5))}]
    return [expr {$value - ($offset + $index * $pitch)}]
}

proc pins::steps {offset} {
    set grid [nm [spec::var grid_um]]
    set count [expr {double($offset) / $grid}]
    set count [expr {$count == round($count) ? round($count) : [format %.1f $count]}]
    return "[expr {$count > 0 ? "+" : ""}]$count [expr {abs($count) == 1 ? "step" : "steps"}]"
}

# Nets of the GDS li1, joined through mcon and met1, named by their labels
proc pins::gds_nets {gds} {
    variable gds_layers
    variable label_layers
    set shapes [dict get $gds shapes]
    set nodes {}
    foreach {name layer} $gds_layers {
        foreach rect [expr {[dict exists $shapes $layer] ? [dict get $shapes $layer] : {}}] {
            lappend nodes [list $name $rect]
        }
    }
    set count [llength $nodes]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }

    # join touching shapes of one layer, and mcon to the li1 and met1 it lands on
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $nodes $i] layer_i rect_i
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $nodes $j] layer_j rect_j
            set joins [expr {$layer_i eq $layer_j || "mcon" in [list $layer_i $layer_j]}]
            if {$joins && [distance $rect_i $rect_j] == 0} {
                Join parent $i $j
            }
        }
    }

    # name each net by the labels inside its shapes
    set names {}
    foreach label [dict get $gds labels] {
        lassign $label layer x y text
        if {![dict exists $label_layers $layer]} {
            continue
        }
        set wanted [dict get $label_layers $layer]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $nodes $i] name rect
            lassign $rect x1 y1 x2 y2
            if {$name eq $wanted && $x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
                dict lappend names [Root parent $i] $text
            }
        }
    }
    set li1 {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $nodes $i] name rect
        if {$name eq "li1"} {
            set root [Root parent $i]
            lappend li1 [list $rect [expr {[dict exists $names $root] ? [lsort -unique [dict get $names $root]] : {}}]]
        }
    }
    return $li1
}

proc pins::Root {parents index} {
    upvar $parents parent
    while {$parent($index) != $index} {
        set index $parent($index)
    }
    return $index
}

proc pins::Join {parents a b} {
    upvar $parents parent
    set parent([Root parent $a]) [Root parent $b]
}

# Summary line of one cell
proc pins::verdict {cell count} {
    if {!$count} {
        return "$cell: clean"
    }
    return "$cell: $count finding[expr {$count == 1 ? {} : {s}}]"
}

# Check the signal pins of one cell; returns pin lines and findings
proc pins::check {cell lef tech li1_nets} {
    set x_offset [nm [spec::var pin_x_offset_um]]
    set x_pitch [nm [spec::var pin_x_pitch_um]]
    set y_offset [nm [spec::var pin_y_offset_um]]
    set y_pitch [nm [spec::var pin_y_pitch_um]]
    set layer [spec::var pin_layer]
    set lines {}
    set findings {}

    dict for {pin entry} [dict get $lef pins] {
        switch -- [dict get $entry use] {
            POWER - GROUND {
                continue
            }
            SIGNAL {}
            default {
                fail "pin $pin of $cell has USE '[dict get $entry use]', which the check does not judge"
            }
        }

        # a pin without li1 has no rectangle off track, and no crossing
        set rects [expr {[dict exists $entry rects $layer] ? [dict get $entry rects $layer] : {}}]
        if {![llength $rects]} {
            lappend findings "$cell $pin: no $layer rectangle in the LEF"
            lappend lines "pin $cell $pin on 0"
            continue
        }

        # every rectangle centred on a track across its width
        set on 1
        set number 0
        foreach rect $rects {
            incr number
            lassign $rect x1 y1 x2 y2
            set name "$cell $pin rectangle $number (x [um $x1] to [um $x2] um, y [um $y1] to [um $y2] um)"
            set width [expr {$x2 - $x1}]
            set height [expr {$y2 - $y1}]
            set centre_x [expr {($x1 + $x2) / 2.0}]
            set centre_y [expr {($y1 + $y2) / 2.0}]
            if {$height >= $width} {
                set offset [track_offset $centre_x $x_offset $x_pitch]
                if {$offset != 0} {
                    set on 0
                    lappend findings "$name: centre x [format %.4f [expr {$centre_x / 1000.0}]] um,\
                        [steps $offset] off the x track at [um [expr {$centre_x - $offset}]] um"
                }
            }
            if {$width >= $height} {
                set offset [track_offset $centre_y $y_offset $y_pitch]
                if {$offset != 0} {
                    set on 0
                    lappend findings "$name: centre y [format %.4f [expr {$centre_y / 1000.0}]] um,\
                        [steps $offset] off the y track at [um [expr {$centre_y - $offset}]] um"
                }
            }

            # the GDS li1 under the rectangle carries the pin's net
            set under 0
            foreach net $li1_nets {
                lassign $net shape labels
                if {[Overlap $rect $shape]} {
                    incr under
                    if {$pin ni $labels} {
                        lappend findings "$name: lies on the GDS net [expr {[llength $labels] ? [join $labels /] : {without a label}}], not $pin"
                    }
                }
            }
            if {!$under} {
                lappend findings "$name: no li1 under it in the GDS"
            }
        }

        # crossings that take an L1M1 via with its met1 pad clear
        set others {}
        dict for {other other_entry} [dict get $lef pins] {
            if {$other ne $pin && [dict exists $other_entry rects met1]} {
                lappend others {*}[dict get $other_entry rects met1]
            }
        }
        if {[dict exists $lef obs met1]} {
            lappend others {*}[dict get $lef obs met1]
        }
        set crossings 0
        lassign [Bounds $rects] left bottom right top
        set first_x [expr {int(ceil(double($left - $x_offset) / $x_pitch))}]
        set first_y [expr {int(ceil(double($bottom - $y_offset) / $y_pitch))}]
        for {set i $first_x} {$x_offset + $i * $x_pitch <= $right} {incr i} {
            set x [expr {$x_offset + $i * $x_pitch}]
            for {set j $first_y} {$y_offset + $j * $y_pitch <= $top} {incr j} {
                set y [expr {$y_offset + $j * $y_pitch}]
                if {[Takes_via $tech $rects $others $x $y]} {
                    incr crossings
                }
            }
        }
        if {!$crossings} {
            lappend findings "$cell $pin: no track crossing takes an L1M1 via with its met1 pad clear"
        }
        lappend lines "pin $cell $pin [expr {$on ? "on" : "off"}] $crossings"
    }
    return [list $lines $findings]
}

proc pins::Overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {min($ax2, $bx2) > max($ax1, $bx1) && min($ay2, $by2) > max($ay1, $by1)}]
}

proc pins::Bounds {rects} {
    set xs {}
    set ys {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

proc pins::Shift {rect x y} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
}

proc pins::Takes_via {tech rects others x y} {
    dict for {name via} [dict get $tech vias] {
        if {![covers $rects [Shift [dict get $via li1] $x $y]]} {
            continue
        }
        set pad [Shift [dict get $via met1] $x $y]
        set clear 1
        foreach other $others {
            if {[distance $pad $other] < [spacing_to [dict get $tech spacing] $other]} {
                set clear 0
                break
            }
        }
        if {$clear} {
            return 1
        }
    }
    return 0
}

# Check cells and write one report a cell
proc pins::main {arguments} {
    global root env
    set gds_folder [file join $root build gds]
    set lef_folder [file join $root build lef]
    set out_folder [file join $root build audit]
    set tlef ""
    if {[info exists env(PDK_ROOT)]} {
        set tlef [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
    }
    set cells {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -gds { set arguments [lassign $arguments gds_folder] }
            -lef { set arguments [lassign $arguments lef_folder] }
            -out { set arguments [lassign $arguments out_folder] }
            -tlef { set arguments [lassign $arguments tlef] }
            default {
                if {[string index $word 0] eq "-"} {
                    fail "unknown option $word"
                }
                lappend cells $word
            }
        }
    }
    if {![llength $cells]} {
        fail "name at least one cell"
    }
    if {$tlef eq ""} {
        fail "PDK_ROOT is not set and no -tlef is given"
    }
    spec::load
    set tech [read_tech $tlef]

    file mkdir $out_folder
    set failed 0
    foreach cell $cells {
        set lef_path [file join $lef_folder $cell.lef]
        set gds_path [file join $gds_folder $cell.gds]

        # a cell that cannot be checked gets a report without a verdict, and the others go on
        if {[catch {
            set lef [read_lef $lef_path $cell]
            set nets [gds_nets [gds::read $gds_path $cell]]
            lassign [check $cell $lef $tech $nets] lines findings
        } message]} {
            set channel [open [file join $out_folder $cell.pins.txt] w]
            puts $channel "# Pin check of $cell\ncannot check: $message"
            close $channel
            puts stderr "pins: $cell: [string map {{pins: } {}} $message]"
            set failed 2
            continue
        }
        set count [llength $findings]
        set verdict [verdict $cell $count]
        set channel [open [file join $out_folder $cell.pins.txt] w]
        puts $channel "# Pin check of $cell, written by audit/pins.tcl from $lef_path and $gds_path"
        foreach line [concat $lines $findings] {
            puts $channel $line
            puts "pins: $line"
        }
        puts $channel $verdict
        close $channel
        puts "pins: $verdict"
        if {$count && !$failed} {
            set failed 1
        }
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pins::main $argv} status]} {
        puts stderr "pins: [string map {{pins: } {}} $status]"
        exit 2
    }
    exit $status
}
