# Tap distance of the checkerboard

namespace eval taps {}

# Read the tap contacts of a Magic layout as x extents in um
proc taps::contact_span {mag} {
    if {![file isfile $mag] || [catch {open $mag r} channel]} {
        error "taps: cannot read $mag"
    }
    set text [read $channel]
    close $channel

    # scale of the layout units
    set numerator 1
    set denominator 1
    if {[regexp -line {^magscale.*$} $text line]
            && ![regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
        error "taps: unreadable magscale line in $mag: $line"
    }
    set unit [expr {0.01 * $numerator / $denominator}]

    # contact rectangles of either tap
    set layer ""
    set low ""
    set high ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {$layer ni {psubdiffcont nsubdiffcont}} {
            continue
        }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            error "taps: unreadable $layer line in $mag: $line"
        }
        foreach x [list [expr {$x1 * $unit}] [expr {$x2 * $unit}]] {
            if {$low eq "" || $x < $low} {
                set low $x
            }
            if {$high eq "" || $x > $high} {
                set high $x
            }
        }
    }
    if {$low eq ""} {
        error "taps: $mag has no tap contact"
    }
    if {![regexp -line {^string FIXED_BBOX (-?\d+) -?\d+ (-?\d+) -?\d+$} $text -> left right]} {
        error "taps: $mag has no FIXED_BBOX"
    }
    return [list [expr {$low - $left * $unit}] [expr {$high - $left * $unit}] [expr {($right - $left) * $unit}]]
}

# Farthest any point of a row lies from a tap contact
#
# tapcell puts the first tap of every row DISTANCE from the row start and repeats
# it at twice that, shifted by DISTANCE in the rows between, so the taps of a row
# and of the row that shares its well stand DISTANCE apart. The row ends then lie
# farthest, DISTANCE plus the contact's inset from the tap's side. Magic grows the
# latch-up reach as a square, so the rail's few um across never add.
proc taps::farthest {distance span} {
    lassign $span low high width
    return [expr {$distance + max($low, $width - $high)}]
}

# Greatest tapcell distance, in whole sites, that keeps every point within REACH
proc taps::distance {reach span site} {
    if {[llength $span] != 3} {
        error "taps: contact span '$span' is not three lengths"
    }
    foreach value [list $reach $site {*}$span] {
        if {![string is double -strict $value] || $value < 0} {
            error "taps: '$value' is not a length"
        }
    }
    if {$site == 0} {
        error "taps: the site has no width"
    }

    # whole sites, with a margin for rounding
    set inset [farthest 0 $span]
    set sites [expr {int(floor(($reach - $inset) / $site + 1e-9))}]
    if {$sites < 1} {
        error "taps: a reach of $reach um leaves no room for one site"
    }
    return [format %.3f [expr {$sites * $site}]]
}
