# Aperture window of the kit flip-flops

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spec.tcl]
source [file join $root tcl ngspice.tcl]
source [file join $root tcl liberty.tcl]
source [file join $root tcl kit.tcl]
source [file join $root study plot.tcl]

namespace eval aperture {
    variable root $::root

    # D and CLK transition, ns, which is the first index of the kit's constraint tables, and the Q load, pF
    variable transition_ns 0.01
    variable load_pf 0.005

    # clock edges at half swing: the first stores the old value and the third is timed; ns. The first high
    # phase must outlast the slowest clock-to-Q, 1.06 ns for dfstp_1 at ss, or the slave loses the old value.
    variable first_edge_ns 0.2
    variable fall_edge_ns 1.7
    variable test_edge_ns 2.7
    variable step_ps 1
    variable largest_step_ps 2

    # each run lasts past the timed edge for the larger of this and the kit's clock-to-Q times this share, ns
    variable least_after_ns 1.0
    variable after_share 2.5

    # D edge of the reference runs and of the hold runs' first change, before the timed edge, ns;
    # 0.45 keeps it off the clock's falling edge at 0.8 ns
    variable long_ns 0.45

    # brackets from the failing to the passing offset, ns, and the bisections between them
    variable brackets {setup {-0.2 0.6} hold {-0.4 0.4}}
    variable bisections 6

    # agreement of setup(fall) with the kit's Liberty, percent
    variable kit_bound_pct 25.0

    # searches: kind, D edge, stored value, Q edge
    variable searches {
        1 setup rise 0 rise
        2 setup fall 1 fall
        3 hold rise 1 fall
        4 hold fall 0 rise
    }

    variable texts {}
}

# Print a progress line
proc aperture::say {text} {
    puts "aperture: $text"
    flush stdout
}

proc aperture::number {value} {
    return [format %.6g $value]
}

# Kit file of a corner, as the kit names its Liberty files
proc aperture::corner_tag {corner} {
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    if {$temp < 0} {
        set tag [format n%02d [expr {-$temp}]]
    } else {
        set tag [format %03d $temp]
    }
    return [format "%s_%sC_%dv%02d" [dict get $corner process] $tag \
        [expr {int($vdd)}] [expr {round(($vdd - int($vdd)) * 100)}]]
}

proc aperture::kit_path {parts} {
    if {[catch {kit::path $parts} path]} {
        error "aperture: $path"
    }
    return $path
}

# Extract kit flip-flops with signoff, as many at once as there are cores, out of build/extracted
proc aperture::extract {cells folder} {
    variable root
    if {[catch {kit::extract $root $cells $folder [ngspice::cores]} message]} {
        error "aperture: $message"
    }
}

# Ports of a subcircuit
proc aperture::ports {path cell} {
    if {[catch {ngspice::subckt_ports $path $cell} ports]} {
        error "aperture: $cell: $ports"
    }
    return $ports
}

# Node of each port; set and reset are held inactive and Q_N is left open
proc aperture::nodes {cell ports} {
    set result {}
    foreach port $ports {
        switch -- $port {
            VPWR - VPB - RESET_B - SET_B {lappend result vpwr}
            VGND - VNB {lappend result 0}
            CLK {lappend result clk}
            D {lappend result d}
            Q {lappend result q}
            Q_N {lappend result open_qn}
            default {error "aperture: $cell: no rule for port $port"}
        }
    }
    foreach needed {CLK D Q} {
        if {$needed ni $ports} {
            error "aperture: $cell: no port $needed"
        }
    }
    return $result
}

# Full-swing ramp of the edges, ns
proc aperture::ramp {} {
    variable transition_ns
    return [expr {$transition_ns / 0.6}]
}

# Control lines that set D for one run of a search at offset $x, ns; the source takes seconds
proc aperture::d_lines {kind stored} {
    variable test_edge_ns
    variable long_ns
    set ramp [number [ramp]]
    set half [number [expr {[ramp] / 2.0}]]
    set old [expr {$stored ? "\$supply" : 0}]
    set new [expr {$stored ? 0 : "\$supply"}]

    # A setup run changes D once before the edge, a hold run changes it back after the edge
    if {$kind eq "setup"} {
        return [list \
            "let start = ($test_edge_ns - (\$x) - $half) * 1e-9" \
            "let finish = start + $ramp * 1e-9" \
            "alter @vd\[pwl\] = \[ 0 $old \$&start $old \$&finish $new 10e-9 $new \]"]
    }
    set early [expr {$test_edge_ns - $long_ns - [ramp] / 2.0}]
    return [list \
        "let start = ($test_edge_ns + (\$x) - $half) * 1e-9" \
        "let finish = start + $ramp * 1e-9" \
        "alter @vd\[pwl\] = \[ 0 $old [number $early]e-9 $old [number [expr {$early + [ramp]}]]e-9 $new \$&start $new \$&finish $old 10e-9 $old \]"]
}

# Control lines of one run: the transient and the Q edge after the timed clock edge
proc aperture::run_lines {search run kind stored edge stop_ns} {
    variable test_edge_ns
    variable step_ps
    variable largest_step_ps
    set lines [d_lines $kind $stored]

    # Read Q a step before the stop, which the last time point can miss by a rounding error
    set end [number [expr {$stop_ns - $step_ps * 1e-3}]]
    lappend lines "tran ${step_ps}p ${stop_ns}n 0 ${largest_step_ps}p" "let half = v(vpwr)\[0\] / 2"
    if {$edge eq "rise"} {
        lappend lines "meas tran extreme max v(q) from=${test_edge_ns}n to=${end}n" \
            "meas tran final find v(q) at=${end}n" \
            "let captured = (extreme gt half) and (final gt half)"
    } else {
        lappend lines "meas tran extreme min v(q) from=${test_edge_ns}n to=${end}n" \
            "meas tran final find v(q) at=${end}n" \
            "let captured = (extreme lt half) and (final lt half)"
    }
    lappend lines "let cq = 0" "if captured" \
        "  meas tran arrival when v(q)=\$&half $edge=1 td=${test_edge_ns}n" \
        "  let cq = arrival - ${test_edge_ns}e-9" \
        "end"
    return $lines
}

# Control lines of one search: both ends, the bisections and one secant step
proc aperture::search_lines {search kind stored edge stop_ns} {
    variable brackets
    variable bisections
    lassign [dict get $brackets $kind] low high
    set reference [expr {$edge eq "rise" ? "\$cq_rise" : "\$cq_fall"}]
    set lines [list "* search $search: $kind, D $stored to [expr {!$stored}]" \
        "set low = $low" "set high = $high" "set low_captured = 0" "set low_f = 0" "set high_f = 0"]
    set runs [expr {$bisections + 3}]
    for {set run 1} {$run <= $runs} {incr run} {
        switch -- $run {
            1 {lappend lines "set x = \$high"}
            2 {lappend lines "set x = \$low"}
            default {
                if {$run < $runs} {
                    lappend lines "let next = ((\$low) + (\$high)) / 2" "set x = \"\$&next\""
                } else {
                    lappend lines "let next = ((\$low) + (\$high)) / 2" \
                        "if \$low_captured = 1" \
                        "  let next = (\$low) + ((\$high) - (\$low)) * (\$low_f) / ((\$low_f) - (\$high_f))" \
                        "end" \
                        "set x = \"\$&next\""
                }
            }
        }
        lappend lines {*}[run_lines $search $run $kind $stored $edge $stop_ns]
        lappend lines \
            "let f = cq / $reference - 1.1" \
            "let pass = captured and (f le 0)" \
            "echo \"RESULT search=$search run=$run offset=\$x captured=\$&captured final=\$&final cq=\$&cq pass=\$&pass\"" \
            "if pass" \
            "  set high = \"\$x\"" \
            "  set high_f = \"\$&f\"" \
            "else" \
            "  set low = \"\$x\"" \
            "  set low_captured = \"\$&captured\"" \
            "  set low_f = \"\$&f\"" \
            "end"
    }
    return $lines
}

# Deck of one flip-flop at one corner: two reference runs and the four searches
proc aperture::deck {path cell netlist ports corner stop_ns} {
    variable load_pf
    variable first_edge_ns
    variable fall_edge_ns
    variable test_edge_ns
    variable long_ns
    variable searches
    set models [kit_path {sky130A libs.tech combined sky130.lib.spice}]
    if {![file isfile $models]} {
        error "aperture: no model library at $models"
    }
    set vdd [dict get $corner vdd]
    set clock "0 0"
    foreach edge [list $first_edge_ns $fall_edge_ns $test_edge_ns] from {0 1 0} {
        set to [expr {!$from}]
        append clock " [number [expr {$edge - [ramp] / 2.0}]]n [expr {$from ? $vdd : 0}]"
        append clock " [number [expr {$edge + [ramp] / 2.0}]]n [expr {$to ? $vdd : 0}]"
    }
    append clock " 100n $vdd"
    set lines [list "* aperture: $cell at [dict get $corner name]" "" \
        "* models and cell" \
        ".lib \"$models\" [dict get $corner process]" \
        ".include \"[file normalize $netlist]\"" \
        ".temp [dict get $corner temp]" "" \
        "* supply, clock, data and load" \
        "Vpwr vpwr 0 $vdd" \
        "Vclk clk 0 PWL($clock)" \
        "Vd d 0 PWL(0 0 10n 0)" \
        "Xdut [nodes $cell $ports] $cell" \
        "Cq q 0 [number [expr {$load_pf * 1e-12}]]" "" \
        ".control" \
        "op" "let supply = v(vpwr)" "set supply = \"\$&supply\""]

    # Clock-to-Q of both edges with a long setup
    foreach edge {rise fall} stored {0 1} run {1 2} {
        lappend lines "* clock-to-Q $edge with D [number $long_ns] ns ahead" "set x = $long_ns"
        lappend lines {*}[run_lines 0 $run setup $stored $edge $stop_ns]
        lappend lines "set cq_$edge = \"\$&cq\"" \
            "echo \"RESULT search=0 run=$run offset=\$x captured=\$&captured final=\$&final cq=\$&cq pass=\$&captured\""
    }
    foreach {search kind _ stored edge} $searches {
        lappend lines {*}[search_lines $search $kind $stored $edge $stop_ns]
    }
    lappend lines ".endc" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Accept a run's record: numbers only, and no aborted analysis
proc aperture::record_check {job record failures} {
    set deck [dict get $job deck]
    foreach failure $failures {
        error "$deck: [expr {[string match aborted:* $failure] ? $failure : "measure $failure failed"}]"
    }
    foreach key {search run offset captured final cq pass} {
        if {![dict exists $record $key] || ![ngspice::is_number [dict get $record $key]]} {
            error "$deck: no number $key in a result line"
        }
    }
    return $record
}

# Next offset of a search from the runs so far, as the deck's control block picks it
proc aperture::next_offset {run low high low_captured low_f high_f runs} {
    if {$run == 1} {
        return $high
    }
    if {$run == 2} {
        return $low
    }
    if {$run == $runs && $low_captured} {
        return [expr {$low + ($high - $low) * $low_f / ($low_f - $high_f)}]
    }
    return [expr {($low + $high) / 2.0}]
}

# Replay one search from its runs and give {value low high secant}; REFERENCE is clock-to-Q, s
proc aperture::replay {name kind records reference} {
    variable brackets
    variable bisections
    set runs [expr {$bisections + 3}]
    if {[llength $records] != $runs} {
        error "aperture: $name: [llength $records] runs where a search takes $runs"
    }
    if {$reference <= 0} {
        error "aperture: $name: no clock-to-Q to push out"
    }
    lassign [dict get $brackets $kind] low high
    set low_captured 0
    set low_f 0.0
    set high_f 0.0
    set run 0
    foreach record $records {
        incr run
        if {[dict get $record run] != $run} {
            error "aperture: $name: run [dict get $record run] where run $run comes"
        }
        set offset [next_offset $run $low $high $low_captured $low_f $high_f $runs]
        if {abs([dict get $record offset] - $offset) > 1e-5} {
            error "aperture: $name: run $run at [dict get $record offset] ns where the search plans [number $offset] ns"
        }
        set captured [expr {[dict get $record captured] != 0}]
        set f [expr {$captured ? [dict get $record cq] / $reference - 1.1 : 0.0}]
        set pass [expr {$captured && $f <= 0}]

        # The deck prints six digits, so a run within that of the 10% point takes the deck's side
        if {$captured && abs($f) < 1e-5} {
            set pass [expr {[dict get $record pass] != 0}]
        }
        if {$pass != ([dict get $record pass] != 0)} {
            error "aperture: $name: run $run passes in the deck and not in the replay, or the other way"
        }
        if {$run == 1 && !$pass} {
            error "aperture: $name: the bracket does not straddle, its passing end [number $offset] ns fails"
        }
        if {$run == 2 && $pass} {
            error "aperture: $name: the bracket does not straddle, its failing end [number $offset] ns passes"
        }
        if {$pass} {
            set high $offset
            set high_f $f
        } else {
            set low $offset
            set low_captured $captured
            set low_f $f
        }
    }

    # Finish on the secant of the last bracket where both ends have a Q edge
    if {$low_captured} {
        set value [expr {$low + ($high - $low) * $low_f / ($low_f - $high_f)}]
        return [list $value $low $high 1]
    }
    return [list $high $low $high 0]
}

# Setup and hold of one flip-flop at one corner from its deck's records, ps
proc aperture::results {cell records} {
    variable searches
    set by_search {}
    foreach record $records {
        dict lappend by_search [expr {int([dict get $record search])}] $record
    }
    if {![dict exists $by_search 0] || [llength [dict get $by_search 0]] != 2} {
        error "aperture: $cell: no clock-to-Q of both edges"
    }
    set result {}
    foreach record [dict get $by_search 0] edge {rise fall} {
        if {![dict get $record captured]} {
            error "aperture: $cell: no Q $edge with a long setup"
        }
        dict set result cq_$edge [expr {[dict get $record cq] * 1e12}]
    }
    foreach {search kind d_edge stored edge} $searches {
        set name "$cell ${kind}($d_edge)"
        if {![dict exists $by_search $search]} {
            error "aperture: $name: no runs"
        }
        lassign [replay $name $kind [dict get $by_search $search] [expr {[dict get $result cq_$edge] * 1e-12}]] \
            value low high secant
        dict set result ${kind}_$d_edge [expr {$value * 1e3}]
        dict set result ${kind}_${d_edge}_bracket [expr {($high - $low) * 1e3}]
        dict set result ${kind}_${d_edge}_secant $secant
    }

    # A rising glitch on a low D must cover setup of a rising D and hold of a falling one
    dict set result rising [expr {[dict get $result setup_rise] + [dict get $result hold_fall]}]
    dict set result falling [expr {[dict get $result setup_fall] + [dict get $result hold_rise]}]
    return $result
}

# Cell group of a kit flip-flop, from a Liberty file read once
proc aperture::kit_group {path cell} {
    variable texts
    if {![dict exists $texts $path]} {
        if {![file isfile $path] || [catch {open $path r} channel]} {
            error "aperture: cannot read $path"
        }
        dict set texts $path [read $channel]
        close $channel
    }
    if {[catch {liberty_reader::cell_group [dict get $texts $path] $cell $path} group]} {
        error "aperture: $cell: $group"
    }
    return $group
}

# Slower clock-to-Q edge in the kit's Liberty at the first table point, ns
proc aperture::kit_clock_to_q {path cell} {
    set group [kit_group $path $cell]
    if {[catch {liberty_reader::group $group pin Q} pin]} {
        error "aperture: $cell: no pin Q in $path"
    }
    set slowest 0.0
    foreach timing [liberty_reader::groups $pin timing] {
        if {[string trim [liberty_reader::attribute $timing related_pin ""] \"] ne "CLK"} {
            continue
        }
        foreach name {cell_rise cell_fall} {
            if {[llength [liberty_reader::groups $timing $name]]} {
                lassign [liberty_reader::table [liberty_reader::group $timing $name]] slews loads rows
                set slowest [expr {max($slowest, [lindex $rows 0 0])}]
            }
        }
    }
    if {$slowest <= 0} {
        error "aperture: $cell: no clock-to-Q table of Q in $path"
    }
    return $slowest
}

# Setup of a falling and a rising D in the kit's Liberty at the first table point, ps
proc aperture::kit_setup {path cell} {
    set group [kit_group $path $cell]
    if {[catch {liberty_reader::group $group pin D} pin]} {
        error "aperture: $cell: no pin D in $path"
    }
    set found {}
    foreach timing [liberty_reader::groups $pin timing] {
        if {[string trim [liberty_reader::attribute $timing timing_type ""] \"] eq "setup_rising"} {
            lappend found $timing
        }
    }
    if {[llength $found] != 1} {
        error "aperture: $cell: [llength $found] setup_rising groups on D in $path"
    }
    set result {}
    foreach edge {rise fall} {
        set name ${edge}_constraint
        if {![llength [liberty_reader::groups [lindex $found 0] $name]]} {
            error "aperture: $cell: no $name of setup_rising in $path"
        }
        lassign [liberty_reader::table [liberty_reader::group [lindex $found 0] $name]] clocks datas rows
        dict set result $edge [expr {[lindex $rows 0 0] * 1e3}]
    }
    return $result
}

# Hold measured setup(fall) against the kit's, and setup(fall) above setup(rise) as in the kit
proc aperture::kit_check {cell measured kit} {
    variable kit_bound_pct
    set fall [dict get $measured setup_fall]
    set rise [dict get $measured setup_rise]
    set kit_fall [dict get $kit fall]
    if {$kit_fall <= 0} {
        error "aperture: $cell: the kit's setup(fall) is [number $kit_fall] ps"
    }
    set apart [expr {100.0 * abs($fall - $kit_fall) / $kit_fall}]
    set findings {}
    if {$apart > $kit_bound_pct} {
        lappend findings "setup(fall) [format %.1f $fall] ps is [format %.0f $apart]% from the kit's [format %.1f $kit_fall] ps"
    }
    if {$fall <= $rise} {
        lappend findings "setup(fall) [format %.1f $fall] ps is not above setup(rise) [format %.1f $rise] ps"
    }
    return [list $apart $findings]
}

# EQ 2: the share of clock periods in which a glitch of WIDTH is latched, with APERTURE and PERIOD in ps
proc aperture::z {width aperture period} {
    if {$period <= 0} {
        error "aperture: a clock period of $period ps"
    }
    if {$width < 0} {
        error "aperture: a glitch width of $width ps"
    }
    if {$width == 0} {
        return 0.0
    }
    if {$width < $aperture} {
        return 0.0
    }
    return [expr {($width - $aperture) / double($period)}]
}

# Glitches at the flip-flop's D from the strike benches: {corner node state charge width polarity}
proc aperture::glitches {plan values} {
    set result {}
    foreach corner [dict get $plan corners] {
        foreach node [dict get $plan nodes] {
            foreach state [dict get $plan states] {
                # The chain's output rests high with its input at 0, so its glitch falls
                set polarity [expr {$state ? "rising" : "falling"}]
                foreach point [plot::strike_points $plan $values $corner $node $state] {
                    lassign $point charge width
                    lappend result [list $corner $node $state $charge $width $polarity]
                }
            }
        }
    }
    return $result
}

# End of every run of a flip-flop whose kit clock-to-Q is CLOCK_TO_Q, ns
proc aperture::stop {clock_to_q} {
    variable test_edge_ns
    variable least_after_ns
    variable after_share
    return [number [expr {$test_edge_ns + max($least_after_ns, $after_share * $clock_to_q)}]]
}

# Run every flip-flop at every corner: {cell {corner results ..} ..}
proc aperture::measure {cells corners folder kits} {
    ngspice::prepare $folder
    set netlists [file join $folder extracted]
    set jobs {}
    set plan {}
    set missing [lmap cell $cells {expr {[file isfile [file join $netlists $cell.spice]] ? [continue] : $cell}}]
    if {[llength $missing]} {
        say "extracting [llength $missing] flip-flops"
        extract $missing $netlists
    }
    foreach cell $cells {
        set netlist [file join $netlists $cell.spice]
        set ports [ports $netlist $cell]
        foreach corner $corners {
            set name ${cell}_[dict get $corner name]
            deck [file join $folder $name.sp] $cell $netlist $ports $corner \
                [stop [dict get $kits $cell [dict get $corner name] clock_to_q]]
            lappend jobs [dict create deck $name.sp check aperture::record_check \
                count [expr {2 + 4 * ($aperture::bisections + 3)}]]
            lappend plan [list $cell [dict get $corner name] $name.sp]
        }
    }
    say "running [llength $jobs] decks in $folder"
    set records [ngspice::run $folder $jobs]
    set result {}
    foreach entry $plan {
        lassign $entry cell corner deck
        dict set result $cell $corner [results $cell [dict get $records $deck]]
    }
    return $result
}

# Format a figure in ps
proc aperture::ps {value} {
    return [format %.1f $value]
}

# The report: apertures, the kit comparison and EQ 2 over the strike widths
proc aperture::report {cells corners measured kits glitches started seconds values} {
    variable transition_ns
    variable load_pf
    variable kit_bound_pct
    variable bisections
    set period [expr {[spec::var clock_period_ns] * 1e3}]
    set lines [list "<!-- Generated by study/aperture.tcl (make aperture); do not edit. -->" "" "# Aperture window" "" \
        "This page is written by `make aperture` from the run that started at $started and took\
[format %.0f $seconds] s. It holds setup and hold of the kit flip-flops that the specification names, on their\
netlists from `signoff extract`, and EQ 2 of Logic SER Reduction through Flipflop Redesign (section 2.1) over the\
output widths of the strike benches in [join [lmap path $values {string cat `$path`}] {, }]. It gates nothing." "" \
        "Setup is the D-to-CLK offset at which clock-to-Q is 10% above its value with D 450 ps ahead, and hold\
the CLK-to-D offset after the edge at which the same holds for the value stored before D changed back. D and CLK\
have [ps [expr {$transition_ns * 1e3}]] ps transitions (20 to 80%) and Q drives [format %g [expr {$load_pf * 1e3}]] fF.\
Each search runs both ends of its bracket, [expr {$bisections}] bisections and one secant step, nine runs in\
all. A run in which Q makes no edge counts as past the 10% point. Set and reset are held inactive and Q is timed." "" \
        "A rising glitch on a low D is latched only if it covers setup(rise) and hold(fall), and a falling glitch\
on a high D takes setup(fall) and hold(rise)." ""]

    # Apertures at each corner
    foreach corner $corners {
        set name [dict get $corner name]
        lappend lines "## Apertures at $name" "" \
            "| Flip-flop | CQ rise (ps) | CQ fall (ps) | setup(rise) | setup(fall) | hold(rise) | hold(fall) | rising glitch | falling glitch |" \
            "|---|---:|---:|---:|---:|---:|---:|---:|---:|"
        foreach cell $cells {
            set result [dict get $measured $cell $name]
            set row "| `[string map {sky130_fd_sc_hd__ {}} $cell]` |"
            foreach key {cq_rise cq_fall setup_rise setup_fall hold_rise hold_fall rising falling} {
                append row " [ps [dict get $result $key]] |"
            }
            lappend lines $row
        }
        lappend lines "" "All figures in ps."

        # Say how close each search came
        set open {}
        set widest_bracket 0.0
        set secant_bracket 0.0
        foreach cell $cells {
            set result [dict get $measured $cell $name]
            foreach key {setup_rise setup_fall hold_rise hold_fall} {
                set bracket [dict get $result ${key}_bracket]
                if {[dict get $result ${key}_secant]} {
                    set secant_bracket [expr {max($secant_bracket, $bracket)}]
                } else {
                    lappend open "[string map {sky130_fd_sc_hd__ {}} $cell] [string map {_ (} $key])"
                    set widest_bracket [expr {max($widest_bracket, $bracket)}]
                }
            }
        }
        lappend lines "[expr {4 * [llength $cells] - [llength $open]}] of [expr {4 * [llength $cells]}] searches\
end on a secant step, whose last bracket was at most [ps $secant_bracket] ps wide.\
[expr {[llength $open] ? "In [join $open {, }] no run past the 10% point made a Q edge, so the figure is the passing end\
of a bracket at most [ps $widest_bracket] ps wide." : ""}]"
        set negative [lmap cell $cells {
            set result [dict get $measured $cell $name]
            expr {min([dict get $result rising], [dict get $result falling]) < 0 ? [string map {sky130_fd_sc_hd__ {}} $cell] : [continue]}
        }]
        if {[llength $negative]} {
            lappend lines "The setup and hold windows of [join $negative {, }] do not overlap for one glitch polarity,\
so its aperture is below zero and EQ 2 counts every glitch of that polarity."
        }
        set widest {}
        foreach polarity {rising falling} {
            set sorted [lsort -real -index 1 [lmap cell $cells {list $cell [dict get $measured $cell $name $polarity]}]]
            lappend lines "The narrowest $polarity aperture is [ps [lindex $sorted 0 1]] ps\
(`[lindex $sorted 0 0]`) and the widest [ps [lindex $sorted end 1]] ps (`[lindex $sorted end 0]`)."
        }
        lappend lines ""
    }

    # Kit comparison
    lappend lines "## Kit comparison" "" \
        "The kit's Liberty defines setup the same way (`violation_delay_degrade_pct : 10`). Setup(fall) is held\
within $kit_bound_pct% of the kit's at the tables' first point (10 ps on D and CLK), and setup(fall) must be above\
setup(rise) as it is there. Setup(rise) is shown only, because its gap to the kit is near the gap between the\
edges." "" \
        "| Flip-flop | Corner | setup(fall) (ps) | kit (ps) | apart (%) | setup(rise) (ps) | kit (ps) | verdict |" \
        "|---|---|---:|---:|---:|---:|---:|---|"
    set failures {}
    foreach cell $cells {
        foreach corner $corners {
            set name [dict get $corner name]
            set result [dict get $measured $cell $name]
            set kit [dict get $kits $cell $name]
            lassign [kit_check $cell $result $kit] apart findings
            if {[llength $findings]} {
                lappend failures "$cell at $name: [join $findings {; }]"
            }
            lappend lines "| `[string map {sky130_fd_sc_hd__ {}} $cell]` | $name | [ps [dict get $result setup_fall]] |\
[ps [dict get $kit fall]] | [format %.0f $apart] | [ps [dict get $result setup_rise]] | [ps [dict get $kit rise]] |\
[expr {[llength $findings] ? "fail" : "pass"}] |"
        }
    }
    lappend lines ""

    # EQ 2 over the strike widths
    lappend lines "## EQ 2 over the strike widths" "" \
        "z(k) = (width - aperture) / Tc where the width reaches the aperture and 0 below it, with Tc =\
[format %g [spec::var clock_period_ns]] ns. A strike with the chain input at 0 leaves a falling glitch at n4 and one\
with the input at 1 a rising glitch. Masked strikes have width 0 and z = 0. `build/aperture/z.csv` holds z for\
every width and flip-flop; the table below gives it for the narrowest and the widest aperture of each polarity." ""
    set z_lines [list "corner,node,state,charge_fc,width_ps,polarity,flip_flop,aperture_ps,z"]
    foreach corner $corners {
        set name [dict get $corner name]
        lappend lines "### $name" "" \
            "| Node | Input | Charge (fC) | Width (ps) | Glitch | z, narrowest | z, widest |" \
            "|---|---|---:|---:|---|---:|---:|"
        set masked 0
        set filtered {}
        foreach glitch $glitches {
            lassign $glitch where node state charge width polarity
            if {$where ne $name} {
                continue
            }
            set sorted [lsort -real -index 1 [lmap cell $cells {list $cell [dict get $measured $cell $name $polarity]}]]
            foreach pair $sorted {
                lassign $pair cell aperture
                lappend z_lines [join [list $name n$node $state [format %g $charge] [format %g $width] $polarity \
                    $cell [format %.2f $aperture] [format %.6f [z $width $aperture $period]]] ,]
            }
            if {$width == 0} {
                incr masked
                continue
            }
            set narrow [z $width [lindex $sorted 0 1] $period]
            set wide [z $width [lindex $sorted end 1] $period]
            if {$wide == 0} {
                lappend filtered "[ps $width] ps (n$node, input $state, [format %.0f $charge] fC)"
            }
            lappend lines "| n$node | $state | [format %.1f $charge] | [ps $width] | $polarity | [format %.4f $narrow] | [format %.4f $wide] |"
        }
        lappend lines "" "$masked strikes at $name are masked (z = 0 for every flip-flop)." \
            "The widest aperture filters [expr {[llength $filtered] ? [join $filtered {, }] : "none of the other widths"}]." ""
    }
    return [list [join $lines \n] [join $z_lines \n] $failures]
}

# Run the study and write the report
proc aperture::main {arguments} {
    variable root
    set folder [file join $root build aperture]
    set out [file join $root doc aperture.md]
    set config [file join $root signoff zora.toml]
    set values {}
    set cells {}
    set only {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -run {set arguments [lassign $arguments folder]}
            -out {set arguments [lassign $arguments out]}
            -values {set arguments [lassign $arguments path]; lappend values $path}
            -corner {set arguments [lassign $arguments name]; lappend only $name}
            default {
                if {[string match -* $word]} {
                    error "aperture: unknown option $word"
                }
                lappend cells $word
            }
        }
    }
    if {![llength $values]} {
        error "aperture: name the strike widths with -values VALUES.csv"
    }
    spec::load
    if {![llength $cells]} {
        set cells [spec::var aperture_cells]
    }
    set corners {}
    foreach corner [spec::corners] {
        if {![llength $only] || [dict get $corner name] in $only} {
            lappend corners $corner
        }
    }
    if {![llength $corners]} {
        error "aperture: no corner [join $only {, }]"
    }

    # Strike widths first, so a missing file fails before the runs
    set plan [plot::plan $config]
    set table {}
    set places {}
    foreach path $values {
        plot::read_values $path $plan table places
    }
    plot::check_complete $plan $table $values
    set glitches [glitches $plan $table]

    # Kit setups, also before the runs
    set kits {}
    foreach cell $cells {
        foreach corner $corners {
            set path [kit_path [list sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__[corner_tag $corner].lib]]
            dict set kits $cell [dict get $corner name] [kit_setup $path $cell]
            dict set kits $cell [dict get $corner name] clock_to_q [kit_clock_to_q $path $cell]
        }
    }

    set started [clock format [clock seconds] -format "%Y-%m-%d %H:%M" -gmt 1]
    set begin [clock milliseconds]
    file mkdir $folder
    set measured [measure $cells $corners [file normalize $folder] $kits]
    set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
    lassign [report $cells $corners $measured $kits $glitches "$started UTC" $seconds $values] text z_text failures
    file mkdir [file dirname $out]
    foreach {path content} [list $out $text [file join $folder z.csv] $z_text] {
        set channel [open $path w]
        puts $channel $content
        close $channel
    }
    say "wrote $out and [file join $folder z.csv] after [format %.0f $seconds] s"
    foreach failure $failures {
        say "kit comparison fails: $failure"
    }
    return [expr {[llength $failures] ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {aperture::main $argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
