# Cell functions, arcs and tables

namespace eval arcs {
    variable supplies {VPWR VGND VPB VNB}
}

# Read a cell's characterisation file into a dict
proc arcs::read_char {path} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "char: cannot read $path"
    }
    set text [read $channel]
    close $channel
    set body {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(#.*)?$} $line]} {
            append body $line \n
        }
    }
    if {[catch {dict size $body}] || [llength $body] % 2} {
        error "char: $path is not a list of keys and values"
    }
    foreach key [dict keys $body] {
        if {$key ni {outputs max_load_pf}} {
            error "char: $path: unknown key $key"
        }
    }
    if {![dict exists $body outputs]} {
        error "char: $path: no outputs key"
    }
    set outputs [dict get $body outputs]
    if {[catch {dict size $outputs}]} {
        error "char: $path: outputs is not a list of pins and functions"
    }
    if {[dict size $outputs] && ![dict exists $body max_load_pf]} {
        error "char: $path: a cell with outputs needs max_load_pf"
    }
    if {[dict exists $body max_load_pf]} {
        set load [dict get $body max_load_pf]
        if {![string is double -strict $load] || $load <= 0} {
            error "char: $path: bad max_load_pf '$load'"
        }
    }
    return $body
}

# Turn a Liberty function into a Tcl expression over the array named by VARIABLE
proc arcs::expression {function {variable v}} {
    set text [string trim $function]
    if {$text eq ""} {
        error "char: empty function"
    }
    set result ""
    set pins {}
    set depth 0
    while {$text ne ""} {
        if {[regexp {^\s+} $text match]} {
            set text [string range $text [string length $match] end]
            continue
        }
        if {[regexp {^[A-Za-z_][A-Za-z0-9_]*} $text match]} {
            if {$match ni $pins} {
                lappend pins $match
            }
            append result "\$${variable}($match)"
        } elseif {[regexp {^[01]} $text match]} {
            append result $match
        } else {
            set match [string index $text 0]
            switch -- $match {
                ! {append result "!"}
                & - * {append result " && "}
                | - + {append result " || "}
                ^ {append result " ^ "}
                ( {append result "("; incr depth}
                ) {append result ")"; incr depth -1}
                default {error "char: cannot parse '$function' at '$text'"}
            }
            if {$depth < 0} {
                error "char: unbalanced ')' in '$function'"
            }
        }
        set text [string range $text [string length $match] end]
    }
    if {$depth != 0} {
        error "char: unbalanced '(' in '$function'"
    }
    return [list $result $pins]
}

# Evaluate a function for one input state, a dict pin to 0 or 1
proc arcs::evaluate {function state} {
    lassign [expression $function] body pins
    array set v $state
    foreach pin $pins {
        if {![info exists v($pin)]} {
            error "char: no value for $pin in '$function'"
        }
    }
    if {[catch {expr $body} value]} {
        error "char: cannot evaluate '$function': $value"
    }
    return [expr {$value ? 1 : 0}]
}

# List every state of INPUTS as dicts, first input most significant
proc arcs::states {inputs} {
    set count [llength $inputs]
    set result {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state {}
        set index 0
        foreach pin $inputs {
            dict set state $pin [expr {($code >> ($count - 1 - $index)) & 1}]
            incr index
        }
        lappend result $state
    }
    return $result
}

# Find the arcs of one output: input, sense and the side states that pass it
proc arcs::arcs {output function inputs} {
    set result {}
    foreach pin $inputs {
        set others [lsearch -all -inline -exact -not $inputs $pin]
        set senses {}
        set sides {}
        foreach side [states $others] {
            set low [evaluate $function [dict merge $side [dict create $pin 0]]]
            set high [evaluate $function [dict merge $side [dict create $pin 1]]]
            if {$low == $high} {
                continue
            }
            set sense [expr {$high ? "positive_unate" : "negative_unate"}]
            if {$sense ni $senses} {
                lappend senses $sense
            }
            lappend sides [list $side $sense]
        }
        if {![llength $sides]} {
            continue
        }
        if {[llength $senses] > 1} {
            error "char: $output = $function is not unate in $pin; non-unate arcs are not characterised"
        }
        lappend result [dict create output $output input $pin sense [lindex $senses 0] \
            sides [lmap item $sides {lindex $item 0}]]
    }
    return $result
}

# Write a side state as a Liberty when condition
proc arcs::when {side} {
    set terms {}
    dict for {pin value} $side {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# Pick the slowest side state at every point: DATA maps state name to {delay slew} lists
proc arcs::slowest {data} {
    set names [dict keys $data]
    if {![llength $names]} {
        error "char: no side state to pick from"
    }
    set count 0
    foreach name $names {
        set count [expr {max($count, [llength [lindex [dict get $data $name] 0]])}]
    }
    set delays {}
    set slews {}
    set picks {}
    for {set index 0} {$index < $count} {incr index} {
        set best ""
        foreach name $names {
            lassign [dict get $data $name] delay slew
            if {[llength $delay] != $count || [llength $slew] != $count} {
                error "char: side state $name has [llength $delay] delays and [llength $slew] slews, expected $count"
            }
            set value [lindex $delay $index]
            if {$best eq "" || $value > $most} {
                set best $name
                set most $value
                set transition [lindex $slew $index]
            }
        }
        lappend delays $most
        lappend slews $transition
        lappend picks $best
    }
    return [list $delays $slews $picks]
}

# Geometric series of COUNT points from FIRST to LAST
proc arcs::series {first last count} {
    set result {}
    set ratio [expr {pow(double($last) / $first, 1.0 / ($count - 1))}]
    for {set index 0} {$index < $count} {incr index} {
        lappend result [format %.6g [expr {$first * pow($ratio, $index)}]]
    }
    lset result end [format %.6g $last]
    return $result
}

# Geometric midpoint of two axis values
proc arcs::midpoint {low high} {
    return [format %.6g [expr {sqrt(double($low) * $high)}]]
}

# Interpolate a table, rows over AXIS1 and columns over AXIS2, at X and Y
proc arcs::interpolate {axis1 axis2 rows x y} {
    set i [Interval $axis1 $x]
    set j [Interval $axis2 $y]
    set x1 [lindex $axis1 $i]
    set x2 [lindex $axis1 [expr {$i + 1}]]
    set y1 [lindex $axis2 $j]
    set y2 [lindex $axis2 [expr {$j + 1}]]
    set f11 [lindex $rows $i $j]
    set f12 [lindex $rows $i [expr {$j + 1}]]
    set f21 [lindex $rows [expr {$i + 1}] $j]
    set f22 [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    set s [expr {($x - $x1) / double($x2 - $x1)}]
    set t [expr {($y - $y1) / double($y2 - $y1)}]
    return [expr {(1 - $s) * (1 - $t) * $f11 + (1 - $s) * $t * $f12 + $s * (1 - $t) * $f21 + $s * $t * $f22}]
}

# Find the axis interval that holds VALUE
proc arcs::Interval {axis value} {
    set last [expr {[llength $axis] - 2}]
    if {$last < 0} {
        error "char: an axis needs two points"
    }
    for {set index 0} {$index < $last} {incr index} {
        if {$value < [lindex $axis [expr {$index + 1}]]} {
            return $index
        }
    }
    return $last
}
