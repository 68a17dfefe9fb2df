# Block figures against the flow's own

package require json

set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval report {
    variable design zora_block
    variable platform_name zora
    variable variant base

    # agreement with the flow, as a share of its figure
    variable tolerance 0.01
    # The router logs whole micrometres cut down (90.96 um of met3 logs as 90), so the DEF sum runs up to 1 um above it.
    variable wire_tolerance 0.02
}

proc report::fail {message} {
    error "report: $message"
}

proc report::read_text {path} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Read the sites and macros of a LEF, sizes in um
proc report::read_lef {path} {
    set sites {}
    set macros {}
    set kind ""
    set name ""
    set inner ""
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set text [string trim $line]
        set words [regexp -all -inline {\S+} $text]
        set first [lindex $words 0]

        # outside a site or macro
        if {$kind eq ""} {
            if {$first in {SITE MACRO}} {
                set kind $first
                set name [lindex $words 1]
                set size ""
                set class ""
            }
            continue
        }

        # pins and obstructions of a macro hold their own CLASS and END lines
        if {$inner ne ""} {
            if {$first eq "END" && ([lindex $words 1] eq $inner || ($inner eq "OBS" && [llength $words] == 1))} {
                set inner ""
            }
            continue
        }
        switch -- $first {
            PIN {
                set inner [lindex $words 1]
            }
            OBS {
                set inner OBS
            }
            SIZE {
                if {![regexp {^SIZE\s+(\S+)\s+BY\s+(\S+)\s*;$} $text -> width height]
                        || ![string is double -strict $width] || ![string is double -strict $height]} {
                    fail "unreadable SIZE line $number of $path: $text"
                }
                set size [list $width $height]
            }
            CLASS {
                if {![regexp {^CLASS\s+(.*\S)\s*;$} $text -> class]} {
                    fail "unreadable CLASS line $number of $path: $text"
                }
                set class [join [regexp -all -inline {\S+} $class]]
            }
            END {
                if {[lindex $words 1] eq $name} {
                    if {$size eq ""} {
                        fail "$kind $name in $path has no SIZE"
                    }
                    if {$kind eq "SITE"} {
                        dict set sites $name [list size $size]
                    } else {
                        if {$class eq ""} {
                            fail "MACRO $name in $path has no CLASS"
                        }
                        dict set macros $name [list size $size class $class]
                    }
                    set kind ""
                }
            }
        }
    }
    if {$kind ne ""} {
        fail "$kind $name in $path has no END"
    }
    if {![dict size $macros]} {
        fail "$path holds no MACRO"
    }
    return [dict create sites $sites macros $macros]
}

# Read the statements of the DEF that the figures need
proc report::read_def {path} {
    set units ""
    set die ""
    set rows {}
    set sections {}
    set section ""
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }

        # keep the lines of each section apart
        if {$section ne ""} {
            if {$text eq "END $section"} {
                set section ""
            } elseif {$section in {COMPONENTS NETS}} {
                dict lappend sections $section [list $number $text]
            }
            continue
        }
        if {[regexp {^([A-Z]+)\s+(\d+)\s*;$} $text -> keyword count] || [regexp {^(PROPERTYDEFINITIONS)$} $text -> keyword]} {
            if {[dict exists $sections $keyword:count]} {
                fail "$path holds a second $keyword section"
            }
            set section $keyword
            if {$keyword in {COMPONENTS NETS}} {
                dict set sections $keyword {}
                dict set sections $keyword:count $count
                dict set sections $keyword:line $number
            }
            continue
        }

        # statements outside the sections
        switch -- [lindex [regexp -inline {^\S+} $text] 0] {
            UNITS {
                if {![regexp {^UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;$} $text -> units] || $units == 0} {
                    fail "unreadable UNITS line $number of $path: $text"
                }
            }
            DIEAREA {
                if {![regexp {^DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*;$} $text -> x1 y1 x2 y2]} {
                    fail "unreadable DIEAREA line $number of $path, which must be one rectangle: $text"
                }
                set die [list $x1 $y1 $x2 $y2]
            }
            ROW {
                if {![regexp {^ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(N|S|E|W|FN|FS|FE|FW)(?:\s+DO\s+(\d+)\s+BY\s+(\d+)(?:\s+STEP\s+(-?\d+)\s+(-?\d+))?)?(?:\s+\+[^;]*)?\s*;$} \
                        $text -> name site x y orient columns lines step_x step_y]} {
                    fail "unreadable ROW line $number of $path: $text"
                }
                if {$columns eq ""} {
                    set columns 1
                    set lines 1
                }
                if {$step_x eq "" && ($columns > 1 || $lines > 1)} {
                    fail "ROW line $number of $path repeats its site without a STEP: $text"
                }
                if {$columns == 0 || $lines == 0} {
                    fail "ROW line $number of $path holds no site: $text"
                }
                lappend rows [dict create name $name site $site x $x y $y orient $orient \
                    columns $columns lines $lines step_x [expr {$step_x eq "" ? 0 : $step_x}] \
                    step_y [expr {$step_y eq "" ? 0 : $step_y}]]
            }
        }
    }
    if {$section ne ""} {
        fail "the $section section of $path has no END"
    }
    if {$units eq ""} {
        fail "$path has no UNITS DISTANCE MICRONS line"
    }
    if {$die eq ""} {
        fail "$path has no DIEAREA"
    }
    if {![llength $rows]} {
        fail "$path has no ROW"
    }
    foreach keyword {COMPONENTS NETS} {
        if {![dict exists $sections $keyword:count]} {
            fail "$path has no $keyword section"
        }
    }

    # read the sections and hold them to their declared counts
    set components [read_components $path [dict get $sections COMPONENTS]]
    set nets [read_nets $path [dict get $sections NETS]]
    foreach {keyword found} [list COMPONENTS [llength $components] NETS [dict get $nets count]] {
        if {$found != [dict get $sections $keyword:count]} {
            fail "$path declares [dict get $sections $keyword:count] [string tolower $keyword]\
                on line [dict get $sections $keyword:line] but holds $found"
        }
    }
    return [dict create units $units die $die rows $rows components $components \
        nets [dict get $nets count] wire [dict get $nets length]]
}

proc report::garbled {section path number text} {
    fail "unreadable $section line $number of $path: $text"
}

# Instance and master of every component
proc report::read_components {path lines} {
    set components {}
    set open 0
    foreach entry $lines {
        lassign $entry number text
        if {[regexp {^-\s+(\S+)\s+(\S+)(.*)$} $text -> instance master rest]} {
            if {$open || ![regexp {^[A-Za-z_]} $master] || ![regexp {^\s*(;|\+.*)?$} $rest]} {
                garbled COMPONENTS $path $number $text
            }
            lappend components [list $instance $master]
        } elseif {!$open || [string index $text 0] ne "+"} {
            garbled COMPONENTS $path $number $text
        }
        set open [expr {[string index $text end] ne ";"}]
    }
    if {$open} {
        fail "the last component of $path has no ;"
    }
    return $components
}

# One routing point as x and y, taking * from the point before
proc report::read_point {tokens index previous} {
    set values {}
    while {$index < [llength $tokens] && [lindex $tokens $index] ne ")"} {
        lappend values [lindex $tokens $index]
        incr index
    }
    if {$index >= [llength $tokens] || [llength $values] ni {2 3}} {
        return ""
    }
    set point {}
    foreach value [lrange $values 0 1] axis {0 1} {
        if {$value eq "*" && [llength $previous]} {
            lappend point [lindex $previous $axis]
        } elseif {[string is entier -strict $value]} {
            lappend point $value
        } else {
            return ""
        }
    }

    # the third value is the wire extension, which adds no length
    if {[llength $values] == 3 && ![string is entier -strict [lindex $values 2]]} {
        return ""
    }
    return [list $point [expr {$index + 1}]]
}

# Count the nets and sum their routed segments in database units
proc report::read_nets {path lines} {
    set count 0
    set length 0
    set net ""
    set mode none
    foreach entry $lines {
        lassign $entry number text
        set tokens [regexp -all -inline {\(|\)|;|[^\s();]+} $text]
        set index 0
        while {$index < [llength $tokens]} {
            set token [lindex $tokens $index]
            incr index

            # a net opens with - and its name, and closes with ;
            if {$net eq ""} {
                if {$token ne "-" || $index >= [llength $tokens]} {
                    garbled NETS $path $number $text
                }
                set net [lindex $tokens $index]
                incr index
                set mode connections
                continue
            }
            if {$token eq ";"} {
                incr count
                set net ""
                set mode none
                continue
            }

            # options; only ROUTED wiring is summed
            if {$token eq "+"} {
                set keyword [lindex $tokens $index]
                incr index
                switch -- $keyword {
                    ROUTED {
                        set mode wiring
                        set layer ""
                        set previous {}
                    }
                    FIXED - COVER - NOSHIELD - SUBNET {
                        fail "NETS line $number of $path holds $keyword wiring, which is not summed: $text"
                    }
                    "" {
                        garbled NETS $path $number $text
                    }
                    default {
                        set mode option
                    }
                }
                continue
            }
            if {$mode ne "wiring"} {
                continue
            }

            # each path names its layer first
            if {$layer eq ""} {
                if {![regexp {^[A-Za-z_]} $token]} {
                    garbled NETS $path $number $text
                }
                set layer $token
                continue
            }
            switch -- $token {
                NEW {
                    set layer ""
                    set previous {}
                }
                ( - VIRTUAL {
                    if {$token eq "VIRTUAL"} {
                        if {[lindex $tokens $index] ne "("} {
                            garbled NETS $path $number $text
                        }
                        incr index
                    }
                    set result [read_point $tokens $index $previous]
                    if {$result eq ""} {
                        garbled NETS $path $number $text
                    }
                    lassign $result point index
                    if {[llength $previous] && $token eq "("} {
                        set dx [expr {abs([lindex $point 0] - [lindex $previous 0])}]
                        set dy [expr {abs([lindex $point 1] - [lindex $previous 1])}]
                        if {$dx && $dy} {
                            fail "NETS line $number of $path holds a diagonal segment: $text"
                        }
                        incr length [expr {$dx + $dy}]
                    }
                    set previous $point
                }
                RECT {
                    set values [lrange $tokens $index [expr {$index + 5}]]
                    if {[lindex $values 0] ne "(" || [lindex $values 5] ne ")"} {
                        garbled NETS $path $number $text
                    }
                    foreach value [lrange $values 1 4] {
                        if {![string is entier -strict $value]} {
                            garbled NETS $path $number $text
                        }
                    }
                    incr index 6
                }
                MASK - STYLE - TAPERRULE {
                    if {$index >= [llength $tokens]} {
                        garbled NETS $path $number $text
                    }
                    incr index
                }
                TAPER {}
                default {
                    # a via at the last point
                    if {![regexp {^[A-Za-z_]} $token]} {
                        garbled NETS $path $number $text
                    }
                }
            }
        }
    }
    if {$net ne ""} {
        fail "net $net in $path has no ;"
    }
    return [dict create count $count length $length]
}

# Core box as the bounding box of the rows, in database units
proc report::core_box {rows sites units} {
    set box {}
    foreach row $rows {
        set site [dict get $row site]
        if {![dict exists $sites $site]} {
            fail "row [dict get $row name] stands on site $site, which the LEF does not define"
        }
        lassign [dict get $sites $site size] width height
        if {[dict get $row orient] in {E W FE FW}} {
            lassign [list $height $width] width height
        }
        set x1 [dict get $row x]
        set y1 [dict get $row y]
        set x2 [expr {$x1 + ([dict get $row columns] - 1) * [dict get $row step_x] + $width * $units}]
        set y2 [expr {$y1 + ([dict get $row lines] - 1) * [dict get $row step_y] + $height * $units}]
        if {![llength $box]} {
            set box [list $x1 $y1 $x2 $y2]
        } else {
            lassign $box left bottom right top
            set box [list [expr {min($left, $x1)}] [expr {min($bottom, $y1)}] \
                [expr {max($right, $x2)}] [expr {max($top, $y2)}]]
        }
    }
    return $box
}

# Read numeric figures from a metrics file
proc report::read_metrics {path keys} {
    set text [read_text $path]
    if {[catch {json::json2dict $text} metrics]} {
        fail "cannot parse $path as JSON: $metrics"
    }
    set values {}
    foreach key $keys {
        if {![dict exists $metrics $key]} {
            fail "$path has no $key"
        }
        set value [dict get $metrics $key]
        if {![string is double -strict $value]} {
            fail "$key in $path is '$value', not a number"
        }
        dict set values $key $value
    }
    return $values
}

# Sum the Elapsed time lines of every stage log, in seconds
proc report::run_time {folder} {
    set paths [lsort [glob -nocomplain -directory $folder -types f *.log]]
    if {![llength $paths]} {
        fail "no stage logs in $folder"
    }
    set total 0.0
    foreach path $paths {
        set found 0
        foreach line [split [read_text $path] \n] {
            if {![string match "Elapsed time:*" $line]} {
                continue
            }
            if {![regexp {^Elapsed time: ((?:\d+:)?\d+:\d+(?:\.\d+)?)(?=\[|\s|$)} $line -> value]} {
                fail "unreadable Elapsed time line in $path: $line"
            }
            set seconds 0.0
            foreach part [split $value :] {
                set seconds [expr {$seconds * 60 + [scan $part %f]}]
            }
            set total [expr {$total + $seconds}]
            incr found
        }
        if {!$found} {
            fail "$path has no Elapsed time line"
        }
    }
    return [dict create seconds $total logs [llength $paths]]
}

# Gather own and flow figures of a finished run
proc report::gather {flow platform} {
    variable design
    variable platform_name
    variable variant
    set place [file join $platform_name $design $variant]
    set results [file join $flow results $place]
    set logs [file join $flow logs $place]

    set lef_path [file join $platform lef $platform_name.lef]
    set lef [read_lef $lef_path]
    puts "report: [dict size [dict get $lef macros]] macros on [join [dict keys [dict get $lef sites]] {, }] in $lef_path"

    set def_path [file join $results 6_final.def]
    set def [read_def $def_path]
    puts "report: [llength [dict get $def components]] components, [dict get $def nets] nets and\
        [llength [dict get $def rows]] rows in $def_path"

    # areas in um2
    set units [dict get $def units]
    lassign [dict get $def die] x1 y1 x2 y2
    set die_area [expr {abs(double($x2 - $x1) * ($y2 - $y1)) / $units / $units}]
    lassign [core_box [dict get $def rows] [dict get $lef sites] $units] x1 y1 x2 y2
    set core_area [expr {double($x2 - $x1) * ($y2 - $y1) / $units / $units}]

    # instances by master, fillers apart
    set counts {}
    foreach component [dict get $def components] {
        lassign $component instance master
        if {![dict exists $lef macros $master]} {
            fail "component $instance is a $master, which $lef_path does not define"
        }
        dict incr counts $master
    }
    set instance_count 0
    set instance_area 0.0
    set masters {}
    foreach master [lsort [dict keys $counts]] {
        set macro [dict get $lef macros $master]
        lassign [dict get $macro size] width height
        set count [dict get $counts $master]
        set filler [expr {[dict get $macro class] eq "CORE SPACER"}]
        dict set masters $master [dict create class [dict get $macro class] count $count \
            area [expr {$width * $height}] filler $filler]
        if {!$filler} {
            incr instance_count $count
            set instance_area [expr {$instance_area + $count * $width * $height}]
        }
    }

    set report_keys {finish__design__die__area finish__design__core__area finish__design__instance__area
        finish__design__instance__utilization finish__design__instance__count}
    set route_keys {detailedroute__route__wirelength detailedroute__route__drc_errors}
    set metrics [dict merge [read_metrics [file join $logs 6_report.json] $report_keys] \
        [read_metrics [file join $logs 5_2_route.json] $route_keys]]
    set time [run_time $logs]
    puts "report: [dict get $time logs] stage logs in $logs"

    return [dict create masters $masters metrics $metrics run_time $time \
        die_area $die_area core_area $core_area instance_area $instance_area \
        utilisation [expr {$instance_area / $core_area}] instance_count $instance_count \
        wire_length [expr {double([dict get $def wire]) / $units}]]
}

# Difference from the flow's figure as a share of it
proc report::apart {own flow} {
    if {$flow == 0} {
        return [expr {$own == 0 ? 0.0 : Inf}]
    }
    return [expr {abs(double($own) - $flow) / abs($flow)}]
}

# Rows of compared figures: label, own, flow, tolerance and own format
proc report::comparisons {figures} {
    variable tolerance
    variable wire_tolerance
    set metrics [dict get $figures metrics]

    # OpenROAD counts no filler in its instance count, area and utilisation
    set rows {}
    foreach {label own key limit format} [list \
            "Die area (um2)" die_area finish__design__die__area $tolerance %.2f \
            "Core area (um2)" core_area finish__design__core__area $tolerance %.2f \
            "Instance area, fillers apart (um2)" instance_area finish__design__instance__area $tolerance %.2f \
            "Utilisation" utilisation finish__design__instance__utilization $tolerance %.6f \
            "Instances, fillers apart" instance_count finish__design__instance__count $tolerance %d \
            "Wire length (um)" wire_length detailedroute__route__wirelength $wire_tolerance %.2f] {
        lappend rows [list $label [dict get $figures $own] [dict get $metrics $key] $limit $format]
    }
    return $rows
}

# Markdown tables of the figures and the instances
proc report::tables {figures} {
    set lines {"| Figure | Own | Flow | Agreement |" "|---|---:|---:|---|"}
    foreach row [comparisons $figures] {
        lassign $row label own flow tolerance format
        set share [apart $own $flow]
        set verdict [expr {$share <= $tolerance ? "agrees" : "DISAGREES"}]
        lappend lines [format "| %s | $format | %s | %s, %.3f %% apart (limit %g %%) |" $label $own $flow \
            $verdict [expr {100 * $share}] [expr {100 * $tolerance}]]
    }
    set metrics [dict get $figures metrics]
    set time [dict get $figures run_time]
    lappend lines \
        "| Routed DRC errors | | [dict get $metrics detailedroute__route__drc_errors] | router's figure |" \
        [format "| Run time (s) | %.2f | | sum over %d stage logs |" [dict get $time seconds] [dict get $time logs]]

    lappend lines "" "| Cell | Class | Count | Cell area (um2) | Area (um2) |" "|---|---|---:|---:|---:|"
    set total 0
    set area 0.0
    dict for {master entry} [dict get $figures masters] {
        set class [dict get $entry class]
        set count [dict get $entry count]
        set cell_area [dict get $entry area]
        if {[dict get $entry filler]} {
            append class " (filler)"
        } else {
            incr total $count
            set area [expr {$area + $count * $cell_area}]
        }
        lappend lines [format "| %s | %s | %d | %.4f | %.4f |" $master $class $count $cell_area [expr {$count * $cell_area}]]
    }
    lappend lines [format "| All but fillers | | %d | | %.4f |" $total $area]
    return [join $lines \n]
}

# Report a finished run and fail on any disagreement with the flow
proc report::run {flow platform} {
    set figures [gather $flow $platform]
    puts "report: comparing with the flow's figures"
    puts ""
    puts [tables $figures]
    puts ""
    set problems {}
    foreach row [comparisons $figures] {
        lassign $row label own flow tolerance format
        set share [apart $own $flow]
        if {!($share <= $tolerance)} {
            lappend problems [format "report: %s disagrees with the flow: own $format, flow %s, %.3f %% apart (limit %g %%)" \
                [string tolower $label 0 0] $own $flow [expr {100 * $share}] [expr {100 * $tolerance}]]
        }
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    puts "report: every figure agrees with the flow"
    return $figures
}

# Stop here when a test sources the procs
if {!([info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]])} {
    return
}

fconfigure stdout -encoding utf-8
fconfigure stderr -encoding utf-8
if {[catch {
    set flow [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build block flow]}]
    set platform [expr {$argc > 1 ? [lindex $argv 1] : [file join $root build platform]}]
    report::run $flow $platform
} message]} {
    puts stderr $message
    exit 1
}
