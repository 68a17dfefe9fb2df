# Cell characteriser

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spec.tcl]
source [file join $root tcl ngspice.tcl]
source [file join $root tcl models.tcl]
source [file join $root char arcs.tcl]

namespace eval char {
    variable root $::root

    # input transitions, ns, shared by every table
    variable slews {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
    variable first_load_pf 0.0005
    variable points 7

    # table point of the Verilog specify delays
    variable specify_slew 2
    variable specify_load_pf 0.0158114

    # signoff's arc bar, and the count of grid passes
    variable bar_percent 5.0
    variable bar_ps 2.0
    variable passes 3

    # share of the swing for delay and slew
    variable delay_share 0.5
    variable slew_low 0.2
    variable slew_high 0.8

    # an edge ends once the input ramp is this far done and the output is within the band
    # of its rail, and fails if neither happens inside the cap; the largest step
    variable ramp_done 0.9999
    variable settle_band 0.0001
    variable settle_base_ns 2.0
    variable settle_at_max_load_ns 8.0
    variable edge_start_ns 0.02
    variable steps_per_edge 20.0
    variable least_steps_per_edge 10.0
    variable edge_share_of_ramp 0.02
    variable step_range_ns {0.0005 0.02}
    variable retry_step_share 0.8

    # share of the arc bar past which an interval is split
    variable split_share 0.5

    # fewest points in one deck, so that the ngspice start stays a small share
    variable least_points 30

    # cells in the pool and the ones that failed
    variable state
    variable failed {}
}

# Stop with a message
proc char::fail {message} {
    puts stderr "char: $message"
    exit 1
}

# Format a number for a deck
proc char::number {value} {
    return [format %.6g $value]
}

# Read the subcircuit ports of an extracted netlist
proc char::read_ports {path cell} {
    if {[catch {ngspice::subckt_ports $path $cell} ports]} {
        error "char: $ports"
    }
    return $ports
}

# Read the cell size from its LEF, um
proc char::read_area {path cell} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "char: cannot read $path"
    }
    set text [read $channel]
    close $channel
    set start [string first "MACRO $cell\n" $text]
    set end [string first "END $cell\n" $text $start]
    if {$start < 0 || $end < 0} {
        error "char: $path has no macro $cell"
    }
    set body [string range $text $start $end]
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $body -> width height]} {
        error "char: $path has no SIZE for $cell"
    }
    return [expr {$width * $height}]
}

# Describe one cell from its views
proc char::describe {cell} {
    variable root
    set description [arcs::read_char [file join $root cells $cell $cell.char]]
    set ports [read_ports [file join $root build extracted $cell.spice] $cell]
    set area [read_area [file join $root build lef $cell.lef] $cell]

    # Sort the ports
    set outputs [dict get $description outputs]
    set inputs {}
    dict for {output function} $outputs {
        lassign [arcs::expression $function] body pins
        foreach pin $pins {
            if {$pin ni $inputs} {
                lappend inputs $pin
            }
        }
    }
    set inputs [lsort $inputs]
    foreach pin [concat $inputs [dict keys $outputs]] {
        if {$pin ni $ports} {
            error "char: $cell has no port $pin in build/extracted/$cell.spice"
        }
    }
    foreach port $ports {
        if {$port ni [concat $inputs [dict keys $outputs] $arcs::supplies]} {
            error "char: $cell port $port is neither an input, an output nor a supply"
        }
    }

    # Find the arcs
    set list {}
    dict for {output function} $outputs {
        lappend list {*}[arcs::arcs $output $function $inputs]
    }
    dict set description cell $cell
    dict set description ports $ports
    dict set description inputs $inputs
    dict set description area $area
    dict set description arcs $list
    return $description
}

# Node of a port in a testbench
proc char::node {port} {
    switch -- $port {
        VPWR - VPB {return vpwr}
        VGND - VNB {return 0}
        default {return [string tolower $port]}
    }
}

# Deck title, models, cell and supplies
proc char::header {title corner cell ports} {
    variable root
    set netlist [file join $root build extracted $cell.spice]
    set lines [list $title "" \
        "* models and cell" \
        ".include \"[models::include $corner [list $netlist]]\"" \
        ".include \"$netlist\"" \
        ".temp [dict get $corner temp]" "" \
        "* supply" \
        "Vpwr vpwr 0 [dict get $corner vdd]"]
    set instance "Xdut"
    foreach port $ports {
        append instance " " [node $port]
    }
    return [list $lines "$instance $cell"]
}

# Times of one grid point, ns
proc char::timing {slew load max_load} {
    variable settle_base_ns
    variable settle_at_max_load_ns
    variable edge_start_ns
    variable slew_low
    variable slew_high
    variable steps_per_edge
    variable step_range_ns
    variable edge_share_of_ramp
    set ramp [expr {$slew / ($slew_high - $slew_low)}]
    set share [expr {double($load) / $max_load}]
    set window [expr {2.0 * $ramp + $settle_base_ns + $settle_at_max_load_ns * $share}]
    set first $edge_start_ns
    set stop [expr {$first + $window}]

    # A light load switches fast even under a slow ramp, so the step follows the load too,
    # but no output edge is faster than a share of the ramp that drives it
    lassign $step_range_ns shortest longest
    set edge [expr {min($ramp, max(0.005 + $share, $edge_share_of_ramp * $ramp))}]
    set step [expr {max($shortest, min($longest, $edge / $steps_per_edge))}]
    return [dict create ramp $ramp first $first stop $stop window $window step $step]
}

# Write the arc deck of one side state at one corner
proc char::arc_deck {path description arc side corner points {step_share 1.0}} {
    variable delay_share
    variable slew_low
    variable slew_high
    variable settle_band
    variable ramp_done
    set cell [dict get $description cell]
    set input [dict get $arc input]
    set output [dict get $arc output]
    set vdd [dict get $corner vdd]
    set half [number [expr {$delay_share * $vdd}]]
    set low [number [expr {$slew_low * $vdd}]]
    set high [number [expr {$slew_high * $vdd}]]
    lassign [header "* $cell $input to $output, side state [arcs::when $side], corner [dict get $corner name]" \
        $corner $cell [dict get $description ports]] lines instance

    # Drive the input and hold the others
    lappend lines "Vin [node $input] 0 PULSE(0 $vdd 20p 10p 10p 1n 100n)"
    dict for {pin value} $side {
        lappend lines "V$pin [node $pin] 0 [expr {$value ? $vdd : 0}]"
    }
    lappend lines "" "* cell and load" $instance "Cload [node $output] 0 1f" ""

    # Each edge is a transient of its own from the operating point, and it stops once the
    # input ramp is over and the output lies within the settle band of its rail
    set in [node $input]
    set out [node $output]
    set edges [Edges $arc]
    lappend lines ".control"
    foreach point $points {
        lassign $point id slew load
        set times [timing $slew $load [dict get $description max_load_pf]]
        set ramp [dict get $times ramp]
        set first [dict get $times first]
        set stop [dict get $times stop]
        set step [expr {[dict get $times step] * $step_share}]
        lappend lines "* point $id, $slew ns, $load pF" "alter cload [number [expr {$load * 1e-12}]]"
        set result "RESULT point=$id"
        foreach edge {1 2} direction {rise fall} outgoing $edges from {0 1} {
            set to [expr {1 - $from}]
            if {$direction eq "rise"} {
                set ramp_stop "v($in) > [number [expr {$ramp_done * $vdd}]]"
            } else {
                set ramp_stop "v($in) < [number [expr {(1.0 - $ramp_done) * $vdd}]]"
            }
            if {$outgoing eq "rise"} {
                set slew_trigger "trig v($out) val=$low rise=1 targ v($out) val=$high rise=1"
                set settled "v($out) > [number [expr {(1.0 - $settle_band) * $vdd}]]"
            } else {
                set slew_trigger "trig v($out) val=$high fall=1 targ v($out) val=$low fall=1"
                set settled "v($out) < [number [expr {$settle_band * $vdd}]]"
            }
            lappend lines \
                "alter @vin\[pulse\] = \[ [expr {$from * $vdd}] [expr {$to * $vdd}] [number $first]n [number $ramp]n [number $ramp]n 1000n 2000n \]" \
                "delete all" \
                "stop when $ramp_stop when $settled" \
                "tran [number [expr {$step / 5.0}]]n [number $stop]n 0 [number $step]n" \
                "let last$edge = time\[length(time) - 1\]" \
                "let left$edge = abs(v($out)\[length(time) - 1\] - [expr {$outgoing eq "rise" ? $vdd : 0}])" \
                "let rest$edge = i(vpwr)\[0\]" \
                "meas tran delay$edge trig v($in) val=$half $direction=1 targ v($out) val=$half $outgoing=1" \
                "meas tran slew$edge $slew_trigger" \
                "meas tran supply$edge integ i(vpwr) from=[number $first]n to=\$&last$edge" \
                "meas tran input$edge integ i(vin) from=[number $first]n to=\$&last$edge" \
                "set edge$edge = \"delay$edge=\$&delay$edge slew$edge=\$&slew$edge supply$edge=\$&supply$edge\
input$edge=\$&input$edge rest$edge=\$&rest$edge left$edge=\$&left$edge last$edge=\$&last$edge\""
            append result " \$edge$edge"
        }
        lappend lines "echo \"$result\""
    }
    lappend lines "rusage time" ".endc" ".end"
    Write $path $lines
}

# Output edges for an input rise, then an input fall
proc char::Edges {arc} {
    if {[dict get $arc sense] eq "positive_unate"} {
        return {rise fall}
    }
    return {fall rise}
}

# Write the leakage deck of one cell at one corner
proc char::leakage_deck {path description corner} {
    set cell [dict get $description cell]
    set vdd [dict get $corner vdd]
    lassign [header "* $cell leakage, corner [dict get $corner name]" $corner $cell [dict get $description ports]] \
        lines instance
    foreach pin [dict get $description inputs] {
        lappend lines "V$pin [node $pin] 0 0"
    }
    lappend lines "" "* cell" $instance "" ".control"
    set index 0
    foreach state [arcs::states [dict get $description inputs]] {
        lappend lines "* state [arcs::when $state]"
        dict for {pin value} $state {
            lappend lines "alter v[string tolower $pin] dc [expr {$value ? $vdd : 0}]"
        }
        lappend lines "op" "let power = -i(vpwr) * $vdd"
        set result "RESULT state=$index power=\$&power"
        foreach output [dict keys [dict get $description outputs]] {
            set name level_[string tolower $output]
            lappend lines "let $name = v([node $output])"
            append result " $name=\$&$name"
        }
        lappend lines "echo \"$result\""
        incr index
    }
    lappend lines "rusage time" ".endc" ".end"
    Write $path $lines
}

proc char::Write {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Base table axes of a cell; the specify load is always a load point
proc char::axes {description} {
    variable slews
    variable first_load_pf
    variable specify_load_pf
    variable points
    set last [dict get $description max_load_pf]
    if {$last <= $specify_load_pf} {
        error "char: [dict get $description cell] has max_load_pf $last, at or below the specify load $specify_load_pf pF"
    }
    set half [expr {($points + 1) / 2}]
    set loads [concat [lrange [arcs::series $first_load_pf $specify_load_pf $half] 0 end-1] \
        [arcs::series $specify_load_pf $last [expr {$points - $half + 1}]]]
    return [list $slews $loads]
}

# Name a table point
proc char::key {slew load} {
    return [list [number $slew] [number $load]]
}

# Probe points of AXES: the grid, each open interval's midpoint along either axis, and the centres of
# squares open on both axes; every interval is open unless OPEN lists the open ones as value pairs
proc char::probes {axes {open {}}} {
    lassign $axes slews loads
    set grid {}
    set along_slew {}
    set along_load {}
    set centres {}
    set rows [llength $slews]
    set columns [llength $loads]
    for {set row 0} {$row < $rows} {incr row} {
        set slew [lindex $slews $row]
        set next ""
        if {$row + 1 < $rows && [Open $open slew $slews $row]} {
            set next [arcs::midpoint $slew [lindex $slews [expr {$row + 1}]]]
        }
        for {set column 0} {$column < $columns} {incr column} {
            set load [lindex $loads $column]
            set after ""
            if {$column + 1 < $columns && [Open $open load $loads $column]} {
                set after [arcs::midpoint $load [lindex $loads [expr {$column + 1}]]]
            }
            lappend grid [key $slew $load]
            if {$after ne ""} {
                lappend along_load [list $row $column [key $slew $after]]
            }
            if {$next ne ""} {
                lappend along_slew [list $row $column [key $next $load]]
            }
            if {$next ne "" && $after ne ""} {
                lappend centres [list $row $column [key $next $after]]
            }
        }
    }
    return [dict create grid $grid slew $along_slew load $along_load centre $centres]
}

# Tell whether the interval from INDEX along AXIS is open
proc char::Open {open kind axis index} {
    if {![dict size $open]} {
        return 1
    }
    set pair [list [lindex $axis $index] [lindex $axis [expr {$index + 1}]]]
    return [expr {$pair in [dict get $open $kind]}]
}

# List the probe points of AXES that DONE lacks
proc char::wanted {axes done {open {}}} {
    set probes [probes $axes $open]
    set points {}
    foreach key [dict get $probes grid] {
        if {![dict exists $done $key] && $key ni $points} {
            lappend points $key
        }
    }
    foreach kind {slew load centre} {
        foreach item [dict get $probes $kind] {
            set key [lindex $item 2]
            if {![dict exists $done $key] && $key ni $points} {
                lappend points $key
            }
        }
    }
    return $points
}

# Check one arc result and turn it into ns, pF and pJ
proc char::arc_result {job record failures} {
    set deck [dict get $job deck]

    # Hand an aborted point back to be run again
    set aborts [lsearch -all -inline -glob $failures "aborted: *"]
    if {[llength $aborts]} {
        if {![dict exists $record point] || ![dict exists $job points [dict get $record point]]} {
            error "$deck: [string range [lindex $aborts 0] 9 end]"
        }
        return [dict create point [dict get $record point] aborted [string range [lindex $aborts 0] 9 end]]
    }
    set record [ngspice::numbers $job $record $failures]
    set vdd [dict get $job vdd]
    set id [dict get $record point]
    if {![dict exists $job points $id]} {
        error "$deck: unexpected point $id"
    }
    lassign [dict get $job points $id] slew load
    set times [timing $slew $load [dict get $job max_load]]
    set first [dict get $times first]
    set step [dict get $times step]
    set where "at $slew ns, $load pF"
    set result [dict create slew $slew load $load simulated 0.0]
    foreach edge {1 2} other {2 1} outgoing [dict get $job edges] incoming {rise fall} {
        set level [expr {$outgoing eq "rise" ? $vdd : 0.0}]
        set left [dict get $record left$edge]
        if {$left < 0 || $left > $char::settle_band * $vdd} {
            error "$deck: output $left V from its rail $level V at the end, outside the settle band $where"
        }
        set end [expr {$outgoing eq "rise" ? $vdd - $left : $left}]
        set transition [dict get $record slew$edge]
        if {$transition <= 0} {
            error "$deck: slew$edge is not positive $where"
        }
        if {$transition * 1e9 < $char::least_steps_per_edge * $step} {
            error "$deck: slew$edge spans fewer than $char::least_steps_per_edge steps of [number $step] ns $where"
        }

        # Energy from the supply, less the leakage of the final state and the load's charge.
        # The final state of one edge is the start of the other, whose operating point gives its leakage.
        set duration [expr {[dict get $record last$edge] - $first * 1e-9}]
        set supplied [expr {-[dict get $record supply$edge] * $vdd}]
        set leaked [expr {-[dict get $record rest$other] * $vdd * $duration}]
        set energy [expr {$supplied - $leaked}]
        if {$outgoing eq "rise"} {
            set energy [expr {$energy - $load * 1e-12 * $end * $vdd}]
        }
        dict set result simulated [expr {[dict get $result simulated] + [dict get $record last$edge] * 1e9}]

        # Input charge over the swing
        set charge [expr {-[dict get $record input$edge]}]
        if {($incoming eq "rise") != ($charge > 0)} {
            error "$deck: input charge $charge C has the wrong sign for a $incoming edge $where"
        }
        dict set result $outgoing [dict create delay [expr {[dict get $record delay$edge] * 1e9}] \
            slew [expr {$transition * 1e9}] energy [expr {$energy * 1e12}]]
        dict set result ${incoming}_capacitance [expr {abs($charge) / $vdd * 1e12}]
    }
    return $result
}

# Check one leakage result
proc char::leakage_result {job record failures} {
    set record [ngspice::numbers $job $record $failures]
    set deck [dict get $job deck]
    set state [lindex [dict get $job states] [dict get $record state]]
    set vdd [dict get $job vdd]
    dict for {output function} [dict get $job outputs] {
        set level [expr {[arcs::evaluate $function $state] ? $vdd : 0.0}]
        set name level_[string tolower $output]
        if {abs([dict get $record $name] - $level) > 0.1 * $vdd} {
            error "$deck: $output at [dict get $record $name] V in state [arcs::when $state], expected $level V"
        }
    }
    return [dict create state $state power [expr {[dict get $record power] * 1e9}]]
}


# Write the decks of one pass and list their jobs
proc char::jobs {description folder pass points} {
    variable least_points
    set cell [dict get $description cell]
    set jobs {}

    # Deal the points into decks that start cheaply and keep every core busy to the end of a pass
    set chunks [expr {max(1, ([llength $points] + $least_points - 1) / $least_points)}]
    foreach corner [spec::corners] {
        set name [dict get $corner name]
        set vdd [dict get $corner vdd]

        # Leakage on the first pass
        if {$pass == 1} {
            set deck $cell/${cell}_${name}_leakage.spice
            leakage_deck [file join $folder $deck] $description $corner
            set states [arcs::states [dict get $description inputs]]
            set keys {state power}
            foreach output [dict keys [dict get $description outputs]] {
                lappend keys level_[string tolower $output]
            }
            lappend jobs [dict create deck $deck check char::leakage_result count [llength $states] group $cell \
                states $states vdd $vdd outputs [dict get $description outputs] corner $name kind leakage keys $keys]
        }
        if {![llength $points]} {
            continue
        }

        # Decks of each arc and side state, the points in chunks
        set keys {point}
        foreach edge {1 2} {
            lappend keys delay$edge slew$edge supply$edge input$edge rest$edge left$edge last$edge
        }
        set index 0
        foreach arc [dict get $description arcs] {
            foreach side [dict get $arc sides] {
                # Deal the points out in turn, because the slow ramps sit together
                for {set chunk 0} {$chunk < $chunks} {incr chunk} {
                    set numbered {}
                    set table {}
                    for {set id $chunk} {$id < [llength $points]} {incr id $chunks} {
                        lappend numbered [list $id {*}[lindex $points $id]]
                        dict set table $id [lindex $points $id]
                    }
                    if {![llength $numbered]} {
                        continue
                    }
                    set deck $cell/${cell}_${name}_[dict get $arc input]_[dict get $arc output]_${index}_${pass}_$chunk.spice
                    arc_deck [file join $folder $deck] $description $arc $side $corner $numbered
                    lappend jobs [dict create deck $deck check char::arc_result count [llength $numbered] \
                        group $cell vdd $vdd points $table edges [Edges $arc] corner $name kind arc arc $arc side $side \
                        max_load [dict get $description max_load_pf] side_index $index keys $keys]
                }
                incr index
            }
        }
    }
    return $jobs
}

# Decks that run aborted points again at a shorter largest step, which gets ngspice past the
# source corner where it gave up
proc char::again_jobs {description folder jobs results} {
    variable retry_step_share
    set again {}
    foreach job $jobs {
        set deck [dict get $job deck]
        if {[dict get $job kind] ne "arc"} {
            continue
        }
        set numbered {}
        set table {}
        foreach record [dict get $results $deck] {
            if {[dict exists $record aborted]} {
                set id [dict get $record point]
                puts "char: $deck point $id aborted, run again at $retry_step_share of its step"
                lappend numbered [list $id {*}[dict get $job points $id]]
                dict set table $id [dict get $job points $id]
            }
        }
        if {![llength $numbered]} {
            continue
        }
        set name [file rootname $deck]_again.spice
        arc_deck [file join $folder $name] $description [dict get $job arc] [dict get $job side] \
            [spec::corner [dict get $job corner]] $numbered $retry_step_share
        lappend again [dict merge $job [dict create deck $name count [llength $numbered] points $table first $deck]]
    }
    return $again
}

# Put each record run again in place of the aborted one, found by its slew and load; a point
# that aborts twice stops the cell
proc char::merge_again {results again rerun} {
    foreach job $again {
        set replaced {}
        foreach record [dict get $rerun [dict get $job deck]] {
            if {[dict exists $record aborted]} {
                error "[dict get $job deck]: point [dict get $record point] aborted again: [dict get $record aborted]"
            }
            dict set replaced [list [dict get $record slew] [dict get $record load]] $record
        }
        set first [dict get $job first]
        dict set results $first [lmap record [dict get $results $first] {
            if {[dict exists $record aborted]} {
                dict get $replaced [dict get $job points [dict get $record point]]
            } else {
                set record
            }
        }]
    }
    return $results
}

# Worst miss of interpolation between points, and the intervals past LIMIT
proc char::misses {axes records limit {open {}}} {
    lassign $axes slews loads
    set probes [probes $axes $open]
    set worst 0.0
    set place ""
    set split_slews {}
    set split_loads {}
    dict for {name set} $records {
        foreach edge {rise fall} {
            foreach field {delay slew} {
                set grid {}
                foreach slew $slews {
                    set line {}
                    foreach load $loads {
                        lappend line [dict get $set [key $slew $load] $edge $field]
                    }
                    lappend grid $line
                }
                foreach kind {slew load centre} {
                    foreach item [dict get $probes $kind] {
                        lassign $item row column point
                        lassign $point x y
                        set truth [dict get $set $point $edge $field]
                        set guess [arcs::interpolate $slews $loads $grid $x $y]
                        set miss [Over $guess $truth]
                        if {$miss > $worst} {
                            set worst $miss
                            set place [format "%s %s %s at %.4g ns, %.4g pF: table %.4f, ngspice %.4f ns" \
                                [join $name] $edge $field $x $y $guess $truth]
                        }
                        if {$miss <= $limit} {
                            continue
                        }

                        # Split the axis that bends; a centre alone splits both
                        if {$kind in {slew centre} && $row ni $split_slews} {
                            lappend split_slews $row
                        }
                        if {$kind in {load centre} && $column ni $split_loads} {
                            lappend split_loads $column
                        }
                    }
                }
            }
        }
    }
    return [list $worst $place $split_slews $split_loads]
}

# Share of the arc bar that a table value misses by, ns
proc char::Over {value truth} {
    variable bar_percent
    variable bar_ps
    set error [expr {abs($value - $truth)}]
    return [expr {min($error / max(abs($truth) * $bar_percent / 100.0, 1e-15), $error / ($bar_ps * 1e-3))}]
}

# Split the listed slew and load intervals at their midpoints
proc char::refine {axes rows columns} {
    lassign $axes slews loads
    foreach row [lsort -integer -decreasing -unique $rows] {
        set slews [linsert $slews [expr {$row + 1}] \
            [arcs::midpoint [lindex $slews $row] [lindex $slews [expr {$row + 1}]]]]
    }
    foreach column [lsort -integer -decreasing -unique $columns] {
        set loads [linsert $loads [expr {$column + 1}] \
            [arcs::midpoint [lindex $loads $column] [lindex $loads [expr {$column + 1}]]]]
    }
    return [list $slews $loads]
}

# Halves of the split intervals, which alone are probed in the next pass
proc char::opened {axes rows columns} {
    lassign $axes slews loads
    set open [dict create slew {} load {}]
    foreach kind {slew load} axis [list $slews $loads] indices [list $rows $columns] {
        foreach index $indices {
            set low [lindex $axis $index]
            set high [lindex $axis [expr {$index + 1}]]
            set middle [arcs::midpoint $low $high]
            dict lappend open $kind [list $low $middle] [list $middle $high]
        }
    }
    return $open
}

# Pick the slowest side state of each arc into tables
proc char::tables {description axes records corner} {
    lassign $axes slews loads
    set entries {}
    foreach arc [dict get $description arcs] {
        set entry [dict create input [dict get $arc input] output [dict get $arc output] sense [dict get $arc sense]]
        set sets {}
        dict for {name set} $records {
            lassign $name where input output
            if {$where eq $corner && $input eq [dict get $arc input] && $output eq [dict get $arc output]} {
                lappend sets $name $set
            }
        }
        if {![llength $sets]} {
            error "char: no results for [dict get $arc input] to [dict get $arc output] at $corner"
        }
        foreach edge {rise fall} {
            set data {}
            set energies {}
            foreach {name set} $sets {
                set delays {}
                set transitions {}
                set energy {}
                foreach slew $slews {
                    foreach load $loads {
                        set point [dict get $set [key $slew $load] $edge]
                        lappend delays [dict get $point delay]
                        lappend transitions [dict get $point slew]
                        lappend energy [dict get $point energy]
                    }
                }
                dict set data [lindex $name end] [list $delays $transitions]
                lappend energies $energy
            }
            lassign [arcs::slowest $data] delays transitions

            # Energy of the most costly side state
            set energy {}
            for {set index 0} {$index < [llength $delays]} {incr index} {
                lappend energy [tcl::mathfunc::max {*}[lmap values $energies {lindex $values $index}]]
            }
            dict set entry cell_$edge [Rows $delays [llength $loads]]
            dict set entry ${edge}_transition [Rows $transitions [llength $loads]]
            dict set entry ${edge}_power [Rows $energy [llength $loads]]
        }
        lappend entries $entry
    }
    return $entries
}

# Pin capacitance at the specify point, largest over arcs and side states
proc char::capacitance {description records corner} {
    variable slews
    variable specify_slew
    variable specify_load_pf
    set key [key [lindex $slews $specify_slew] $specify_load_pf]
    set result {}
    dict for {name set} $records {
        lassign $name where input
        if {$where ne $corner} {
            continue
        }
        foreach edge {rise fall} {
            set value [dict get $set $key ${edge}_capacitance]
            if {![dict exists $result $input $edge] || $value > [dict get $result $input $edge]} {
                dict set result $input $edge $value
            }
        }
    }
    foreach input [dict get $description inputs] {
        if {![dict exists $result $input]} {
            error "char: no capacitance for input $input at $corner"
        }
    }
    return $result
}

# Split a flat list into rows
proc char::Rows {values columns} {
    set rows {}
    for {set index 0} {$index < [llength $values]} {incr index $columns} {
        lappend rows [lrange $values $index [expr {$index + $columns - 1}]]
    }
    return $rows
}

# Start one cell: describe it, empty its folder and list its first decks
proc char::Begin {cell} {
    variable root
    variable state
    set description [describe $cell]
    set folder [file join $root build char $cell]
    file delete -force $folder
    file mkdir $folder
    set axes {}
    if {[llength [dict get $description arcs]]} {
        set axes [axes $description]
    }
    set state($cell) [dict create description $description axes $axes open {} records {} leakage {} \
        pass 1 centre {0.0 ""} jobs {} pending 0 phase pass started [clock milliseconds] decks {} finished 0]
    return [Pass $cell]
}

# Write the decks of the cell's current pass
proc char::Pass {cell} {
    variable root
    variable state
    set current $state($cell)
    set axes [dict get $current axes]
    set done {}
    dict for {name set} [dict get $current records] {
        set done [dict merge $done $set]
    }
    set points [expr {[llength $axes] ? [wanted $axes $done [dict get $current open]] : {}}]
    set pass [dict get $current pass]
    set jobs [jobs [dict get $current description] [file join $root build char] $pass $points]
    if {[llength $axes]} {
        puts "char: $cell pass $pass, [llength [lindex $axes 0]] slews by [llength [lindex $axes 1]] loads,\
            [llength $points] new points in [llength $jobs] decks"
    }
    dict set state($cell) phase pass
    return [Watch $cell $jobs]
}

# Count the decks of a step and call back as each closes
proc char::Watch {cell jobs} {
    variable state
    set watched {}
    foreach job $jobs {
        dict set job then [list char::Closed $cell]
        lappend watched $job
        dict lappend state($cell) decks $job
    }
    dict set state($cell) jobs $jobs
    dict set state($cell) pending [llength $jobs]
    return $watched
}

# One deck of the cell closed; after the last one of a step take the next step, and fail the cell alone
# on any error
proc char::Closed {cell} {
    variable state
    variable failed
    if {[dict exists $failed $cell] || [ngspice::group_failed $cell]} {
        return
    }
    dict incr state($cell) pending -1
    if {[dict get $state($cell) pending] > 0} {
        return
    }
    if {[catch {Step $cell} message]} {
        dict set failed $cell $message
        return
    }
    foreach job $message {
        ngspice::add $job
    }
}

# Take the results of a finished step and return the decks of the next one
proc char::Step {cell} {
    variable root
    variable state
    variable passes
    variable split_share
    set current $state($cell)
    set jobs [dict get $current jobs]
    set results {}
    foreach job $jobs {
        dict set results [dict get $job deck] [ngspice::records [dict get $job deck]]
    }

    # Run aborted points again before judging the pass
    if {[dict get $current phase] eq "pass"} {
        set again [again_jobs [dict get $current description] [file join $root build char] $jobs $results]
        dict set state($cell) passed $results
        dict set state($cell) pass_jobs $jobs
        if {[llength $again]} {
            dict set state($cell) phase again
            return [Watch $cell $again]
        }
    } else {
        set results [merge_again [dict get $current passed] $jobs $results]
        dict set state($cell) passed $results
    }
    set results [dict get $state($cell) passed]

    # Keep the records of the pass
    foreach job [dict get $state($cell) pass_jobs] {
        set list [dict get $results [dict get $job deck]]
        if {[dict get $job kind] eq "leakage"} {
            dict set state($cell) leakage [dict get $job corner] $list
            continue
        }
        set arc [dict get $job arc]
        set name [list [dict get $job corner] [dict get $arc input] [dict get $arc output] [dict get $job side_index]]
        foreach record $list {
            dict set state($cell) records $name [key [dict get $record slew] [dict get $record load]] $record
        }
    }
    set axes [dict get $state($cell) axes]
    if {![llength $axes]} {
        Finish $cell
        return {}
    }

    # Refine the grid where interpolation misses by more than half the bar
    set pass [dict get $state($cell) pass]
    set centre [misses $axes [dict get $state($cell) records] $split_share [dict get $state($cell) open]]
    lassign $centre worst place rows columns
    dict set state($cell) centre $centre
    puts [format "char: %s pass %d, worst miss between points at %.2f of the arc bar (%s), %d slew and %d load intervals to split" \
        $cell $pass $worst $place [llength $rows] [llength $columns]]
    if {(![llength $rows] && ![llength $columns]) || $pass == $passes} {
        if {$worst > 1.0} {
            error "char: $cell misses the arc bar between points after $pass passes: $place"
        }
        Finish $cell
        return {}
    }
    dict set state($cell) open [opened $axes $rows $columns]
    dict set state($cell) axes [refine $axes $rows $columns]
    dict set state($cell) pass [expr {$pass + 1}]
    return [Pass $cell]
}

# Write one result a corner
proc char::Finish {cell} {
    variable root
    variable state
    variable slews
    variable specify_slew
    variable specify_load_pf
    set current $state($cell)
    set description [dict get $current description]
    set axes [dict get $current axes]
    set records [dict get $current records]
    set folder [file join $root build char $cell]
    foreach corner [spec::corners] {
        set name [dict get $corner name]
        set result [dict create cell $cell corner $name vdd [dict get $corner vdd] temp [dict get $corner temp] \
            area [dict get $description area] ports [dict get $description ports] \
            inputs [dict get $description inputs] outputs [dict get $description outputs] \
            leakage [dict get $current leakage $name] slews {} loads {} arcs {} capacitance {} \
            specify [list [lindex $slews $specify_slew] $specify_load_pf] centre [lrange [dict get $current centre] 0 1]]
        if {[dict exists $description max_load_pf]} {
            dict set result max_load_pf [dict get $description max_load_pf]
        }
        if {[llength $axes]} {
            dict set result slews [lindex $axes 0]
            dict set result loads [lindex $axes 1]
            dict set result arcs [tables $description $axes $records $name]
            dict set result capacitance [capacitance $description $records $name]
        }
        set channel [open [file join $folder $name.result] w]
        puts $channel "# $cell at $name, written by char/char.tcl"
        puts $channel $result
        close $channel
    }
    dict set state($cell) finished 1
    puts [format "char: %s done in %.0f s" $cell [expr {([clock milliseconds] - [dict get $current started]) / 1000.0}]]
}

# Analysis seconds that a deck's log reports
proc char::analysis {path} {
    if {[catch {open $path r} channel]} {
        error "char: cannot read $path"
    }
    set text [read $channel]
    close $channel
    set times [regexp -all -inline {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text]
    if {![llength $times]} {
        error "char: $path reports no analysis time"
    }
    return [lindex $times end]
}

# Cost of each cell and corner: points, decks, analysis and simulated time
proc char::cost {cells} {
    variable root
    variable state
    set usage [ngspice::usage]
    set lines {}
    foreach cell $cells {
        if {![info exists state($cell)] || ![dict get $state($cell) finished]} {
            continue
        }
        foreach corner [spec::corners] {
            set name [dict get $corner name]
            set points 0
            set decks 0
            set seconds 0.0
            set analysis 0.0
            foreach job [dict get $state($cell) decks] {
                if {[dict get $job corner] ne $name} {
                    continue
                }
                set deck [dict get $job deck]
                incr decks
                set seconds [expr {$seconds + [dict get $usage decks $deck]}]
                set analysis [expr {$analysis + [analysis [file join $root build char [file rootname $deck].log]]}]
                if {[dict get $job kind] eq "arc"} {
                    incr points [dict get $job count]
                }
            }
            set simulated 0.0
            set count 0
            dict for {key set} [dict get $state($cell) records] {
                if {[lindex $key 0] ne $name} {
                    continue
                }
                dict for {point record} $set {
                    set simulated [expr {$simulated + [dict get $record simulated]}]
                    incr count
                }
            }
            set transient [expr {$points ? 1000.0 * $analysis / (2 * $points) : 0.0}]
            set mean [expr {$count ? $simulated / $count : 0.0}]
            lappend lines [format "char: cost %s %s: %d points in %d decks, %.1f s in decks, %.1f s of analysis, %.1f ms a transient, %.3f ns simulated a point" \
                $cell $name $points $decks $seconds $analysis $transient $mean]
        }
    }
    lappend lines [format "char: pool %.1f s on %d cores, %d decks, %.1f core-seconds busy, %.1f idle" \
        [dict get $usage wall] [dict get $usage limit] [dict get $usage starts] [dict get $usage busy] [dict get $usage idle]]
    return $lines
}

# Characterise the cells in one pool; each cell that fails is reported alone
proc char::run {cells count} {
    variable root
    variable state
    variable failed
    array unset state
    set failed {}
    set pool [ngspice::prepare [file join $root build char]]

    # Start the costly cells first, so the pool ends with every core busy
    set sizes {}
    foreach cell $cells {
        set path [file join $root build extracted $cell.spice]
        lappend sizes [list $cell [expr {[file exists $path] ? [file size $path] : 0}]]
    }
    set jobs {}
    foreach pair [lsort -integer -decreasing -index 1 $sizes] {
        set cell [lindex $pair 0]
        if {[catch {Begin $cell} message]} {
            dict set failed $cell $message
            continue
        }
        lappend jobs {*}$message
    }
    puts "char: [llength $cells] cells, [llength $jobs] first decks, $count decks at once"
    if {[llength $jobs] && [catch {ngspice::run $pool $jobs $count} message]} {
        foreach cell $cells {
            if {![dict exists $failed $cell]} {
                dict set failed $cell $message
            }
        }
    }
    dict for {cell message} [ngspice::failed] {
        if {![dict exists $failed $cell]} {
            dict set failed $cell $message
        }
    }
    foreach cell $cells {
        if {![dict exists $failed $cell] && !([info exists state($cell)] && [dict get $state($cell) finished])} {
            dict set failed $cell "char: $cell did not finish"
        }
    }
    return $failed
}

# Write the stage record and done stamp of each cell
proc char::record {cells failed} {
    variable root
    file mkdir [file join $root build stage]
    foreach cell $cells {
        set channel [open [file join $root build stage $cell.char] w]
        if {[dict exists $failed $cell]} {
            puts $channel "fail\n[dict get $failed $cell]"
        } else {
            puts $channel ok
            close [open [file join $root build char $cell done] w]
        }
        close $channel
    }
}

# Stop here when a test sources the procs
if {!([info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]])} {
    return
}

set count ""
set cells {}
set record 0
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    if {$word eq "-jobs"} {
        incr index
        set count [lindex $argv $index]
    } elseif {$word eq "-record"} {
        set record 1
    } elseif {[string match -* $word]} {
        char::fail "usage: tclsh char/char.tcl ?-jobs N? ?-record? CELL ..."
    } else {
        lappend cells $word
    }
}
if {![llength $cells]} {
    char::fail "usage: tclsh char/char.tcl ?-jobs N? ?-record? CELL ..."
}
if {[catch {
    spec::load
    if {$count eq ""} {
        set count [ngspice::cores]
    }
    set failed [char::run $cells $count]
    set lines [char::cost $cells]
    set channel [open [file join $root build char cost.txt] w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
    if {$record} {
        char::record $cells $failed
    }
} message]} {
    char::fail $message
}
dict for {cell message} $failed {
    puts stderr "char: $cell failed: $message"
}
exit [expr {[dict size $failed] ? 1 : 0}]
