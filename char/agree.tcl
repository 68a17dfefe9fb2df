# Liberty tables against a reference

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl liberty.tcl]
source [file join $root char arcs.tcl]

namespace eval liberty_agree {
    # bar of a point: a share of the reference, and for delay and slew a floor in ns
    variable share 0.01
    variable floor_ns 0.0005

    # compared tables and their kinds
    variable timing_tables {cell_rise delay cell_fall delay rise_transition slew fall_transition slew}
    variable power_tables {rise_power energy fall_power energy}

    # units the tables must be in, as the lines print them
    variable units {time_unit 1ns voltage_unit 1V capacitive_load_unit {1 pf}}
}

# Read the tables of every output pin, as cell, pin, group type, related pin and table
proc liberty_agree::library {path} {
    if {[catch {Library $path} result]} {
        regsub {^(liberty|agree): } $result {} result
        if {[string first $path $result] < 0} {
            set result "$path: $result"
        }
        error "agree: $result"
    }
    return $result
}

proc liberty_agree::Library {path} {
    variable timing_tables
    variable power_tables
    if {![file isfile $path]} {
        error "cannot read $path"
    }

    # Read the tables before any other file, because the reader's errors name the file it read last.
    set library [liberty_reader::read $path]
    if {[lindex $library 0] ne "library"} {
        error "the top group is [lindex $library 0], not library"
    }
    Units $library

    set cells {}
    foreach cell [liberty_reader::groups $library cell] {
        set cell_name [lindex $cell 1 0]
        if {[dict exists $cells $cell_name]} {
            error "two cells $cell_name"
        }
        set pins {}
        foreach pin [liberty_reader::groups $cell pin] {
            if {[liberty_reader::attribute $pin direction ""] ne "output"} {
                continue
            }
            set pin_name [lindex $pin 1 0]
            set groups {}
            foreach {type names} [list timing $timing_tables internal_power $power_tables] {
                set related_groups {}
                foreach group [liberty_reader::groups $pin $type] {
                    set related [liberty_reader::attribute $group related_pin]
                    set arc "$related to $pin_name"
                    if {[dict exists $related_groups $related]} {
                        error "$cell_name has two $type groups $arc"
                    }
                    set tables {}
                    foreach {name kind} $names {
                        set found [liberty_reader::groups $group $name]
                        if {[llength $found] > 1} {
                            error "$cell_name $arc has [llength $found] $name tables"
                        }
                        if {[llength $found]} {
                            set table [liberty_reader::table [lindex $found 0]]
                            Check $table "$cell_name $arc $name"
                            dict set tables $name $table
                        }
                    }
                    dict set related_groups $related $tables
                }
                dict set groups $type $related_groups
            }
            dict set pins $pin_name $groups
        }
        dict set cells $cell_name $pins
    }
    return [dict create path $path cells $cells]
}

# Hold the units that the printed lines name
proc liberty_agree::Units {library} {
    variable units
    dict for {name wanted} $units {
        if {$name eq "capacitive_load_unit"} {
            set value [string tolower [liberty_reader::complex $library $name]]
            lassign $value scale unit
            if {[llength $value] != 2 || ![string is double -strict $scale] || $scale != 1 || $unit ne [lindex $wanted 1]} {
                error "$name is ([join $value {, }]), not ([join $wanted {, }])"
            }
        } else {
            set value [liberty_reader::attribute $library $name]
            if {$value ne $wanted} {
                error "$name is \"$value\", not \"$wanted\""
            }
        }
    }
}

# Check that every number is finite and both axes rise with two points to interpolate between
proc liberty_agree::Check {table what} {
    foreach value [concat {*}[lrange $table 0 1] {*}[lindex $table 2]] {
        if {[regexp -nocase {nan|inf} $value]} {
            error "$what holds $value"
        }
    }
    foreach name {index_1 index_2} axis [lrange $table 0 1] {
        if {[llength $axis] < 2} {
            error "$what has [llength $axis] $name points, and interpolation needs two"
        }
        for {set index 1} {$index < [llength $axis]} {incr index} {
            if {[lindex $axis $index] <= [lindex $axis [expr {$index - 1}]]} {
                error "$what: $name does not rise at [lindex $axis $index]"
            }
        }
    }
}

# Bar of one point, in the table's unit
proc liberty_agree::bar {kind reference} {
    variable share
    variable floor_ns
    set bar [expr {$share * abs($reference)}]
    if {$kind ne "energy"} {
        set bar [expr {max($bar, $floor_ns)}]
    }
    return $bar
}

# Place VALUE on AXIS, or return "" if it lies outside
#
# The Liberty writer prints six significant figures, so a grid end written by another
# run may be one off in the sixth figure; a point that close to an end is moved onto it.
proc liberty_agree::on_axis {axis value} {
    set low [lindex $axis 0]
    set high [lindex $axis end]
    if {$value < $low} {
        return [expr {$value >= $low - 1e-5 * abs($low) ? $low : ""}]
    }
    if {$value > $high} {
        return [expr {$value <= $high + 1e-5 * abs($high) ? $high : ""}]
    }
    return $value
}

# Compare every reference point of one table with the candidate's table
proc liberty_agree::table {where kind reference candidate} {
    lassign $reference slews loads rows
    lassign $candidate candidate_slews candidate_loads candidate_rows
    set points {}
    foreach slew $slews row $rows {
        foreach load $loads value $row {
            set point [dict merge $where [dict create kind $kind slew $slew load $load reference $value]]
            set x [on_axis $candidate_slews $slew]
            set y [on_axis $candidate_loads $load]
            if {$x eq "" || $y eq ""} {
                dict set point outside [list [lindex $candidate_slews 0] [lindex $candidate_slews end] \
                    [lindex $candidate_loads 0] [lindex $candidate_loads end]]
                dict set point share Inf
                dict set point pass 0
                lappend points $point
                continue
            }
            set other [arcs::interpolate $candidate_slews $candidate_loads $candidate_rows $x $y]
            set difference [expr {$other - $value}]
            set bar [bar $kind $value]
            if {$bar > 0} {
                set share [expr {abs($difference) / $bar}]
            } else {
                set share [expr {$difference == 0 ? 0.0 : Inf}]
            }
            dict set point candidate $other
            dict set point difference $difference
            dict set point share $share

            # Allow a part in 1e9 of the bar, so that a difference written exactly at the bar is not lost to rounding.
            dict set point pass [expr {$share <= 1 + 1e-9}]
            lappend points $point
        }
    }
    return $points
}

# Compare a candidate Liberty with its reference
proc liberty_agree::pair {reference_path candidate_path} {
    variable timing_tables
    variable power_tables
    set reference [dict get [library $reference_path] cells]
    set candidate [dict get [library $candidate_path] cells]
    set points {}
    set missing {}
    set notes {}

    # walk the reference down to its tables
    dict for {cell pins} $reference {
        if {![dict exists $candidate $cell]} {
            lappend missing "$candidate_path lacks cell $cell"
            continue
        }
        dict for {pin groups} $pins {
            if {![dict exists $candidate $cell $pin]} {
                lappend missing "$candidate_path lacks output pin $pin of $cell"
                continue
            }
            foreach {type names} [list timing $timing_tables internal_power $power_tables] {
                dict for {related tables} [dict get $groups $type] {
                    set arc "$related to $pin"
                    if {![dict exists $candidate $cell $pin $type $related]} {
                        lappend missing "$candidate_path lacks the $type group $arc of $cell"
                        continue
                    }
                    set others [dict get $candidate $cell $pin $type $related]
                    foreach {name kind} $names {
                        if {![dict exists $tables $name]} {
                            continue
                        }
                        if {![dict exists $others $name]} {
                            lappend missing "$candidate_path lacks $name of $cell $arc"
                            continue
                        }
                        set where [dict create file $candidate_path cell $cell arc $arc table $name]
                        lappend points {*}[table $where $kind [dict get $tables $name] [dict get $others $name]]
                    }
                }
            }
        }
    }

    # note the candidate's own cells
    foreach cell [dict keys $candidate] {
        if {![dict exists $reference $cell]} {
            lappend notes "note: $candidate_path has cell $cell, which $reference_path lacks"
        }
    }
    return [dict create reference $reference_path candidate $candidate_path cells [dict size $reference] \
        points $points missing $missing notes $notes]
}

# Describe one point: where it is, the two values and the difference
proc liberty_agree::describe {point} {
    set kind [dict get $point kind]
    set unit [expr {$kind eq "energy" ? "pJ" : "ns"}]
    set small [expr {$kind eq "energy" ? "fJ" : "ps"}]
    set place [format "%s %s %s %s at %.6g ns, %.6g pF" [dict get $point file] [dict get $point cell] \
        [dict get $point arc] [dict get $point table] [dict get $point slew] [dict get $point load]]
    set reference [dict get $point reference]
    if {[dict exists $point outside]} {
        lassign [dict get $point outside] fastest slowest lightest heaviest
        return [format "%s: reference %.6g %s; the candidate's axes run %.6g to %.6g ns and %.6g to %.6g pF" \
            $place $reference $unit $fastest $slowest $lightest $heaviest]
    }
    set difference [dict get $point difference]
    if {$reference != 0} {
        set relative [format "%.2f%%" [expr {100.0 * $difference / abs($reference)}]]
    } else {
        set relative "on a zero reference"
    }
    return [format "%s: reference %.6g %s, candidate %.6g %s (%.3g %s, %s)" $place $reference $unit \
        [dict get $point candidate] $unit [expr {1000.0 * $difference}] $small $relative]
}

# Lines of the verdict over the results of every pair
proc liberty_agree::lines {results} {
    set lines {}
    set count 0
    set misses {}
    set missing {}
    set notes {}
    array set largest {}
    foreach result $results {
        foreach point [dict get $result points] {
            incr count
            if {![dict get $point pass]} {
                lappend misses $point
            }
            if {[dict exists $point outside]} {
                continue
            }
            set kind [dict get $point kind]
            if {![info exists largest($kind)] || [dict get $point share] > [dict get $largest($kind) share]} {
                set largest($kind) $point
            }
        }
        lappend missing {*}[dict get $result missing]
        lappend notes {*}[dict get $result notes]
    }

    # largest of each kind
    foreach kind {delay slew energy} {
        if {![info exists largest($kind)]} {
            lappend lines "agree: no $kind points"
            continue
        }
        lappend lines [format "agree: largest %s difference %.2f of the bar: %s" $kind \
            [dict get $largest($kind) share] [describe $largest($kind)]]
    }

    # every point past its bar
    foreach point $misses {
        set kind [dict get $point kind]
        if {[dict exists $point outside]} {
            lappend lines "agree: $kind point outside the candidate's axes: [describe $point]"
        } else {
            lappend lines [format "agree: %s %.2f of the bar: %s" $kind [dict get $point share] [describe $point]]
        }
    }

    # parts the candidates lack, and their own cells
    foreach line $missing {
        lappend lines "agree: $line"
    }
    foreach line $notes {
        lappend lines "agree: $line"
    }
    if {[llength $missing]} {
        set parts [llength $missing]
        lappend lines "agree: $parts part[expr {$parts == 1 ? {} : {s}}] of the reference missing"
    }
    if {$count == 0} {
        lappend lines "agree: the references hold no table point to compare"
    }
    lappend lines "agree: $count points, [llength $misses] past the bar"
    return $lines
}

# Fail unless every point passed, nothing was missing and something was compared
proc liberty_agree::failed {results} {
    set count 0
    foreach result $results {
        if {[llength [dict get $result missing]]} {
            return 1
        }
        foreach point [dict get $result points] {
            incr count
            if {![dict get $point pass]} {
                return 1
            }
        }
    }
    return [expr {$count == 0}]
}

# Stop here when a test sources the procs
if {!([info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]])} {
    return
}

if {[llength $argv] == 0 || [llength $argv] % 2} {
    puts stderr "agree: usage: tclsh char/agree.tcl REFERENCE.lib CANDIDATE.lib ?REFERENCE.lib CANDIDATE.lib ...?"
    exit 1
}
set results {}
foreach {reference candidate} $argv {
    if {[catch {liberty_agree::pair $reference $candidate} result]} {
        puts stderr $result
        exit 1
    }
    set misses 0
    foreach point [dict get $result points] {
        incr misses [expr {![dict get $point pass]}]
    }
    puts "agree: $candidate against $reference: [dict get $result cells] cells,\
        [llength [dict get $result points]] points, $misses past the bar"
    lappend results $result
}
foreach line [liberty_agree::lines $results] {
    puts $line
}
exit [liberty_agree::failed $results]
