# Aperture window of the kit flip-flops

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spec.tcl]
source [file join $root tcl ngspice.tcl]
source [file join $root tcl liberty.tcl]
source [file join $root tcl kit.tcl]
source [file join $root tcl models.tcl]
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

    # wide brackets from the failing to the passing offset, ns, and the bisections between them
    variable brackets {setup {-0.2 0.6} hold {-0.4 0.4}}
    variable bisections 6

    # A drive sibling starts from its family head's value plus and minus this, ns. In the first report the
    # siblings lay up to 8.3 ps from their head, and a head's value may sit anywhere in its final bracket
    # of up to 12.5 ps, so 25 ps covers both.
    variable seed_half_ns 0.025

    # CI runs this flip-flop again. Its clock-to-Q must stay within this many ps of the committed value,
    # the goal that the study's reader holds delays to.
    variable spot_cell sky130_fd_sc_hd__dfxtp_1
    variable spot_clock_to_q_ps 1.0

    # Stored figures carry 0.1 fs, so a bracket end is read back within half of that, ps
    variable rounding_ps 0.00005

    # time of the chain's stage on 2 cores in the run named, which the report quotes
    variable ci_record [dict create seconds 29 cores 2 run "`taskset -c 5,6 tclsh study/aperture.tcl -values\
        build/signoff/zora/spec/values.csv` from an empty build/aperture, 2026-12-20 22:42 UTC"]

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
    variable context {}
}

# Print a progress line
proc aperture::say {text} {
    puts "aperture: $text"
    flush stdout
}

proc aperture::number {value} {
    return [format %.6g $value]
}

# Name of a search's figures, as setup_rise
proc aperture::keys {} {
    variable searches
    return [lmap {search kind d_edge stored edge} $searches {string cat ${kind}_$d_edge}]
}

# Name of a search for messages, as setup(rise)
proc aperture::label {key} {
    return "[string map {_ (} $key])"
}

proc aperture::short {cell} {
    return [string map {sky130_fd_sc_hd__ {}} $cell]
}

# Clock-to-Q factor at the spec's push-out, as the deck writes it
proc aperture::factor {} {
    set percent [spec::var aperture_pushout_pct]
    if {![string is double -strict $percent] || $percent <= 0} {
        error "aperture: aperture_pushout_pct is '$percent', not a share above 0"
    }
    return [number [expr {1 + $percent / 100.0}]]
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

# Extract kit flip-flops with signoff into FOLDER, which is emptied first so that no netlist is stale
proc aperture::extract {cells folder} {
    variable root
    file delete -force $folder
    say "extracting [llength $cells] flip-flops into $folder"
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

# Family of a flip-flop: its name without the drive
proc aperture::family {cell} {
    regsub {_[0-9]+$} $cell {} name
    return $name
}

# Head of each flip-flop's family, the family's first flip-flop in CELLS: {cell head ..}
proc aperture::heads {cells} {
    set first {}
    set result {}
    foreach cell $cells {
        set name [family $cell]
        if {![dict exists $first $name]} {
            dict set first $name $cell
        }
        dict set result $cell [dict get $first $name]
    }
    return $result
}

# Bisections that bring a seeded bracket down to the last bracket of the wide search
proc aperture::seeded_bisections {kind} {
    variable brackets
    variable bisections
    variable seed_half_ns
    lassign [dict get $brackets $kind] low high
    set last [expr {($high - $low) / 2.0 ** $bisections}]
    set count 0
    while {2.0 * $seed_half_ns / 2.0 ** $count > $last * (1 + 1e-9)} {
        incr count
    }
    return $count
}

# Plan of every search: {search {low L high H bisections B ?fallback PLAN?} ..}.
# SEEDS holds the family head's values by key, ps; a search without one takes the wide bracket.
proc aperture::plans {seeds} {
    variable searches
    variable brackets
    variable bisections
    variable seed_half_ns
    set result {}
    foreach {search kind d_edge stored edge} $searches {
        lassign [dict get $brackets $kind] low high
        set wide [dict create low [number $low] high [number $high] bisections $bisections]
        set key ${kind}_$d_edge
        if {![dict exists $seeds $key]} {
            dict set result $search $wide
            continue
        }
        set middle [expr {[dict get $seeds $key] * 1e-3}]
        dict set result $search [dict create low [number [expr {$middle - $seed_half_ns}]] \
            high [number [expr {$middle + $seed_half_ns}]] bisections [seeded_bisections $kind] fallback $wide]
    }
    return $result
}

# Seeds for a family's siblings from the head's results, as the results file stores them
proc aperture::seeds {result} {
    set seeds {}
    foreach key [keys] {
        dict set seeds $key [format %.4f [dict get $result $key]]
    }
    return $seeds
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
proc aperture::run_lines {kind stored edge stop_ns} {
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

# Control lines that open a bracket
proc aperture::bracket_lines {bracket} {
    return [list "set low = [dict get $bracket low]" "set high = [dict get $bracket high]" \
        "set low_captured = 0" "set low_f = 0" "set high_f = 0"]
}

# Control lines of the runs FIRST to LAST of BRACKET, echoed as runs SHIFT + 1 on. The second run takes the
# bracket's own failing end, also after the passing end has failed.
proc aperture::stage_lines {search kind stored edge stop_ns factor bracket first last shift} {
    set reference [expr {$edge eq "rise" ? "\$cq_rise" : "\$cq_fall"}]
    set runs [expr {[dict get $bracket bisections] + 3}]
    set lines {}
    for {set step $first} {$step <= $last} {incr step} {
        switch -- $step {
            1 {lappend lines "set x = [dict get $bracket high]"}
            2 {lappend lines "set x = [dict get $bracket low]"}
            default {
                lappend lines "let next = ((\$low) + (\$high)) / 2"
                if {$step == $runs} {
                    lappend lines "if \$low_captured = 1" \
                        "  let next = (\$low) + ((\$high) - (\$low)) * (\$low_f) / ((\$low_f) - (\$high_f))" \
                        "end"
                }
                lappend lines "set x = \"\$&next\""
            }
        }
        lappend lines {*}[run_lines $kind $stored $edge $stop_ns]
        lappend lines \
            "let f = cq / $reference - $factor" \
            "let pass = captured and (f le 0)" \
            "echo \"RESULT search=$search run=[expr {$shift + $step}] offset=\$x captured=\$&captured final=\$&final cq=\$&cq pass=\$&pass\"" \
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

# Control lines of one search: both ends, the bisections and one secant step. A seeded search runs its
# two ends first and goes on from the wide bracket where they do not straddle.
proc aperture::search_lines {search kind stored edge stop_ns plan factor} {
    set runs [expr {[dict get $plan bisections] + 3}]
    set lines [list "* search $search: $kind, D $stored to [expr {!$stored}]"]
    lappend lines {*}[bracket_lines $plan]
    if {![dict exists $plan fallback]} {
        return [concat $lines [stage_lines $search $kind $stored $edge $stop_ns $factor $plan 1 $runs 0]]
    }
    set wide [dict get $plan fallback]
    lappend lines {*}[stage_lines $search $kind $stored $edge $stop_ns $factor $plan 1 1 0] \
        "set seed_pass = \"\$&pass\""
    lappend lines {*}[stage_lines $search $kind $stored $edge $stop_ns $factor $plan 2 2 0] \
        "let straddle = (\$seed_pass) and not pass" "if straddle"
    lappend lines {*}[stage_lines $search $kind $stored $edge $stop_ns $factor $plan 3 $runs 0] "else"
    lappend lines {*}[bracket_lines $wide]
    lappend lines {*}[stage_lines $search $kind $stored $edge $stop_ns $factor $wide 1 \
        [expr {[dict get $wide bisections] + 3}] 2] "end"
    return $lines
}

# Deck of one flip-flop at one corner: two reference runs and the four searches. MODELS and NETLIST are
# the deck's lines that read the models and the cell.
proc aperture::deck {path cell models netlist ports corner stop_ns plans} {
    variable load_pf
    variable first_edge_ns
    variable fall_edge_ns
    variable test_edge_ns
    variable long_ns
    variable searches
    set factor [factor]
    set vdd [dict get $corner vdd]
    set clock "0 0"
    foreach edge [list $first_edge_ns $fall_edge_ns $test_edge_ns] from {0 1 0} {
        set to [expr {!$from}]
        append clock " [number [expr {$edge - [ramp] / 2.0}]]n [expr {$from ? $vdd : 0}]"
        append clock " [number [expr {$edge + [ramp] / 2.0}]]n [expr {$to ? $vdd : 0}]"
    }
    append clock " 100n $vdd"
    set lines [list "* aperture: $cell at [dict get $corner name]" "" \
        "* models and cell" $models $netlist \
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
        lappend lines {*}[run_lines setup $stored $edge $stop_ns]
        lappend lines "set cq_$edge = \"\$&cq\"" \
            "echo \"RESULT search=0 run=$run offset=\$x captured=\$&captured final=\$&final cq=\$&cq pass=\$&captured\""
    }
    foreach {search kind _ stored edge} $searches {
        lappend lines {*}[search_lines $search $kind $stored $edge $stop_ns [dict get $plans $search] $factor]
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

# Offset of step STEP of BRACKET with RUNS runs, as the deck's control block picks it
proc aperture::next_offset {step bracket low high low_captured low_f high_f runs} {
    if {$step == 1} {
        return [dict get $bracket high]
    }
    if {$step == 2} {
        return [dict get $bracket low]
    }
    if {$step == $runs && $low_captured} {
        return [expr {$low + ($high - $low) * $low_f / ($low_f - $high_f)}]
    }
    return [expr {($low + $high) / 2.0}]
}

# Replay the runs of one bracket from record FIRST on, numbered from SHIFT + 1, and give
# {status used low high low_captured low_f high_f}. A seeded bracket whose two ends do not straddle
# gives the status fallback; a wide one fails.
proc aperture::walk {name bracket records first shift reference factor seeded} {
    set low [dict get $bracket low]
    set high [dict get $bracket high]
    set runs [expr {[dict get $bracket bisections] + 3}]
    set low_captured 0
    set low_f 0.0
    set high_f 0.0
    set straddles 1
    for {set step 1} {$step <= $runs} {incr step} {
        set index [expr {$first + $step - 1}]
        set run [expr {$shift + $step}]
        if {$index >= [llength $records]} {
            error "aperture: $name: [llength $records] runs where the search takes [expr {$shift + $runs}]"
        }
        set record [lindex $records $index]
        if {[dict get $record run] != $run} {
            error "aperture: $name: run [dict get $record run] where run $run comes"
        }
        set offset [next_offset $step $bracket $low $high $low_captured $low_f $high_f $runs]
        if {abs([dict get $record offset] - $offset) > 1e-5} {
            error "aperture: $name: run $run at [dict get $record offset] ns where the search plans [number $offset] ns"
        }
        set captured [expr {[dict get $record captured] != 0}]
        set f [expr {$captured ? [dict get $record cq] / $reference - $factor : 0.0}]
        set pass [expr {$captured && $f <= 0}]

        # The deck prints six digits, so a run within that of the push-out point takes the deck's side
        if {$captured && abs($f) < 1e-5} {
            set pass [expr {[dict get $record pass] != 0}]
        }
        if {$pass != ([dict get $record pass] != 0)} {
            error "aperture: $name: run $run passes in the deck and not in the replay, or the other way"
        }
        if {$step == 1 && !$pass} {
            if {!$seeded} {
                error "aperture: $name: the bracket does not straddle, its passing end [number $offset] ns fails"
            }
            set straddles 0
        }
        if {$step == 2 && $pass} {
            if {!$seeded} {
                error "aperture: $name: the bracket does not straddle, its failing end [number $offset] ns passes"
            }
            set straddles 0
        }
        if {$pass} {
            set high $offset
            set high_f $f
        } else {
            set low $offset
            set low_captured $captured
            set low_f $f
        }
        if {$step == 2 && !$straddles} {
            return [list fallback 2 $low $high $low_captured $low_f $high_f]
        }
    }
    return [list done $runs $low $high $low_captured $low_f $high_f]
}

# Replay one search from its runs and give {value low high secant fallback}, ns; REFERENCE is clock-to-Q, s
proc aperture::replay {name plan records reference} {
    if {$reference <= 0} {
        error "aperture: $name: no clock-to-Q to push out"
    }
    set factor [factor]
    set fallback 0
    lassign [walk $name $plan $records 0 0 $reference $factor [dict exists $plan fallback]] \
        status used low high low_captured low_f high_f
    if {$status eq "fallback"} {
        set fallback 1
        lassign [walk $name [dict get $plan fallback] $records 2 2 $reference $factor 0] \
            status used low high low_captured low_f high_f
        incr used 2
    }
    if {$used != [llength $records]} {
        error "aperture: $name: [llength $records] runs where the search takes $used"
    }

    # Finish on the secant of the last bracket where both ends have a Q edge
    if {$low_captured} {
        return [list [expr {$low + ($high - $low) * $low_f / ($low_f - $high_f)}] $low $high 1 $fallback]
    }
    return [list $high $low $high 0 $fallback]
}

# Glitch apertures: a rising glitch on a low D must cover setup of a rising D and hold of a falling one
proc aperture::sums {result} {
    dict set result rising [expr {[dict get $result setup_rise] + [dict get $result hold_fall]}]
    dict set result falling [expr {[dict get $result setup_fall] + [dict get $result hold_rise]}]
    return $result
}

# Setup and hold of one flip-flop at one corner from its deck's records and plans, ps
proc aperture::results {cell records plans} {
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
        set key ${kind}_$d_edge
        set name "$cell [label $key]"
        if {![dict exists $by_search $search]} {
            error "aperture: $name: no runs"
        }
        lassign [replay $name [dict get $plans $search] [dict get $by_search $search] \
            [expr {[dict get $result cq_$edge] * 1e-12}]] value low high secant fallback
        dict set result $key [expr {$value * 1e3}]
        dict set result ${key}_low [expr {$low * 1e3}]
        dict set result ${key}_high [expr {$high * 1e3}]
        dict set result ${key}_secant $secant
        dict set result ${key}_fallback $fallback
    }
    return [sums $result]
}

# Results file: clock-to-Q and every search's value and final bracket, ps
proc aperture::results_text {cells corners measured} {
    set lines [list "# Generated by study/aperture.tcl (make aperture); do not edit" \
        "# flip-flop corner figure value_ps, and for a search: low_ps high_ps secant fallback"]
    foreach cell $cells {
        foreach corner $corners {
            set name [dict get $corner name]
            set result [dict get $measured $cell $name]
            foreach edge {rise fall} {
                lappend lines "$cell $name cq_$edge [format %.4f [dict get $result cq_$edge]]"
            }
            foreach key [keys] {
                lappend lines [join [list $cell $name $key [format %.4f [dict get $result $key]] \
                    [format %.4f [dict get $result ${key}_low]] [format %.4f [dict get $result ${key}_high]] \
                    [dict get $result ${key}_secant] [dict get $result ${key}_fallback]]]
            }
        }
    }
    return [join $lines \n]
}

# Read a whole file
proc aperture::read_text {path what} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "aperture: no $what $path; write it with `make aperture`"
    }
    fconfigure $channel -translation binary
    set failed [catch {read $channel} text]
    close $channel
    if {$failed} {
        error "aperture: cannot read $what $path"
    }
    return $text
}

# Check that a file's first line says that this tool wrote it
proc aperture::check_header {path lines} {
    if {![string match "# Generated by study/aperture.tcl *" [lindex $lines 0]]} {
        error "aperture: $path line 1 does not say that study/aperture.tcl wrote it"
    }
}

# Committed results of CELLS at CORNERS: {cell {corner result ..} ..}, as results gives them
proc aperture::read_results {path cells corners} {
    variable rounding_ps
    set lines [split [string trimright [read_text $path results] \n] \n]
    check_header $path $lines
    set names [lmap corner $corners {dict get $corner name}]
    set measured {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\s*(#.*)?$} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set where "aperture: $path line $number"
        lassign $fields cell corner figure value low high secant fallback
        if {$cell ni $cells || $corner ni $names} {
            error "$where names no flip-flop and corner of this run: $line"
        }
        if {[dict exists $measured $cell $corner $figure]} {
            error "$where gives $figure of $cell at $corner twice"
        }
        if {$figure in {cq_rise cq_fall}} {
            if {[llength $fields] != 4 || ![ngspice::is_number $value]} {
                error "$where does not parse: $line"
            }
            dict set measured $cell $corner $figure $value
            continue
        }
        if {$figure ni [keys] || [llength $fields] != 8 || ![ngspice::is_number $value] ||
                ![ngspice::is_number $low] || ![ngspice::is_number $high] ||
                $secant ni {0 1} || $fallback ni {0 1}} {
            error "$where does not parse: $line"
        }
        if {$value < $low - 2 * $rounding_ps || $value > $high + 2 * $rounding_ps} {
            error "$where puts $figure outside its final bracket: $line"
        }
        dict set measured $cell $corner $figure $value
        foreach part {low high secant fallback} {
            dict set measured $cell $corner ${figure}_$part [set $part]
        }
    }
    foreach cell $cells {
        foreach corner $names {
            foreach figure [concat cq_rise cq_fall [keys]] {
                if {![dict exists $measured $cell $corner $figure]} {
                    error "aperture: $path gives no $figure of $cell at $corner"
                }
            }
            dict set measured $cell $corner [sums [dict get $measured $cell $corner]]
        }
    }
    return $measured
}

# SHA-256 of a text, as bytes
proc aperture::digest {text} {
    set channel [open |[list sha256sum] r+]
    fconfigure $channel -translation binary
    puts -nonewline $channel $text
    chan close $channel write
    set line [gets $channel]
    close $channel
    if {![regexp {^([0-9a-f]{64})\s} $line -> hash]} {
        error "aperture: sha256sum gave '$line'"
    }
    return $hash
}

# Tokens for the run folder, the project root and PDK_ROOT, longest path first, so that a stamp does not
# depend on where the project lies
proc aperture::tokens {folder} {
    variable root
    global env
    set pairs [list [list [file normalize $folder] {$RUN}] [list [file normalize $root] {$ROOT}]]
    if {[info exists env(PDK_ROOT)]} {
        lappend pairs [list [file normalize $env(PDK_ROOT)] {$PDK_ROOT}]
    }
    set map {}
    foreach pair [lsort -decreasing -command [list apply {{a b} {
        expr {[string length [lindex $a 0]] - [string length [lindex $b 0]]}}}] $pairs] {
        lappend map {*}$pair
    }
    return $map
}

# Files that a netlist text reads with .include, or .lib with a section, from PATH's folder
proc aperture::included {path text} {
    set files {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.inc(?:lude)?\s+("[^"]+"|'[^']+'|\S+)} $line -> target] ||
                [regexp -nocase {^\s*\.lib\s+("[^"]+"|'[^']+'|\S+)\s+\S} $line -> target]} {
            lappend files [file normalize [file join [file dirname $path] [string trim $target {"'}]]]
        }
    }
    return $files
}

# Stamp of one deck in FOLDER: {deck hash {name hash ..}}. The deck, ngspice's version, .spiceinit and
# every file that the deck reads are hashed each on its own, with paths replaced by tokens. CACHE names a
# variable that keeps the files' hashes for the other decks of the same run.
proc aperture::deck_stamp {folder deck version {cache ""}} {
    if {$cache ne ""} {
        upvar 1 $cache known
    }
    set map [tokens $folder]
    set path [file join $folder $deck]
    set text [read_text $path deck]
    set spiceinit [file join $folder .spiceinit]
    set parts [list deck [digest [string map $map $text]] ngspice [digest $version] \
        [string map $map $spiceinit] [digest [string map $map [read_text $spiceinit "ngspice settings"]]]]

    # Follow the includes depth-first, each file once
    set pending [included $path $text]
    set seen {}
    while {[llength $pending]} {
        set pending [lassign $pending file]
        if {$file in $seen} {
            continue
        }
        lappend seen $file
        set name [string map $map $file]
        if {[regexp {[\s=]} $name]} {
            error "aperture: $deck reads '$name', whose name a stamp line cannot hold"
        }
        if {![info exists known] || ![dict exists $known $file]} {
            if {![file isfile $file]} {
                error "aperture: $deck reads $file, which does not exist"
            }
            set content [read_text $file "model or netlist file"]
            dict set known $file [list [digest [string map $map $content]] [included $file $content]]
        }
        lassign [dict get $known $file] hash nested
        lappend parts $name $hash
        set pending [concat $nested $pending]
    }
    set whole [digest [join [lmap {name hash} $parts {string cat $name = $hash}] \n]]
    return [list $deck $whole [dict map {name hash} $parts {string range $hash 0 15}]]
}

# ngspice's version text
proc aperture::version {} {
    if {[catch {exec ngspice --version 2>@1} text]} {
        error "aperture: ngspice --version failed: $text"
    }
    return $text
}

proc aperture::stamp_text {entries} {
    set lines [list "# Generated by study/aperture.tcl (make aperture); do not edit. A line a deck: its name,\
the hash of the deck with every file that it reads and the ngspice version, then each one's own hash."]
    foreach entry $entries {
        lassign $entry deck whole parts
        lappend lines "$deck $whole [join [lmap {name hash} $parts {string cat $name = $hash}]]"
    }
    return [join $lines \n]
}

# Entries of a stamp file, as deck_stamp gives them
proc aperture::read_stamp {path} {
    set lines [split [string trimright [read_text $path stamp] \n] \n]
    check_header $path $lines
    set entries {}
    set decks {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set fault "aperture: $path line $number does not parse: [string range $line 0 79]"
        lassign $fields deck whole
        if {[llength $fields] < 3 || ![string match *.sp $deck] || ![regexp {^[0-9a-f]{64}$} $whole] ||
                $deck in $decks} {
            error $fault
        }
        set parts {}
        foreach field [lrange $fields 2 end] {
            if {![regexp {^([^=]+)=([0-9a-f]{16})$} $field -> name hash] || [dict exists $parts $name]} {
                error $fault
            }
            dict set parts $name $hash
        }
        lappend decks $deck
        lappend entries [list $deck $whole $parts]
    }
    if {![llength $entries]} {
        error "aperture: $path holds no deck"
    }
    return $entries
}

# First difference between the committed stamp and the fresh one, or nothing
proc aperture::stamp_difference {committed fresh} {
    set old {}
    foreach entry $committed {
        dict set old [lindex $entry 0] $entry
    }
    set written {}
    foreach entry $fresh {
        lassign $entry deck whole parts
        lappend written $deck
        if {![dict exists $old $deck]} {
            return "deck $deck is not in the committed stamp"
        }
        lassign [dict get $old $deck] _ old_whole old_parts
        if {$whole eq $old_whole} {
            continue
        }
        dict for {name hash} $parts {
            if {![dict exists $old_parts $name]} {
                return "deck $deck reads $name, which the committed stamp does not hold"
            }
            if {[dict get $old_parts $name] ne $hash} {
                return [expr {$name eq "deck" ? "deck $deck differs" : "$name differs (deck $deck)"}]
            }
        }
        foreach name [dict keys $old_parts] {
            if {![dict exists $parts $name]} {
                return "deck $deck no longer reads $name"
            }
        }
        return "deck $deck differs"
    }
    foreach entry $committed {
        if {[lindex $entry 0] ni $written} {
            return "deck [lindex $entry 0] of the committed stamp was not written"
        }
    }
    return ""
}

# Findings of the spot check: FRESH results of CELL at CORNER against the COMMITTED ones
proc aperture::spot_findings {cell corner fresh committed} {
    variable spot_clock_to_q_ps
    variable rounding_ps
    set findings {}
    foreach edge {rise fall} {
        set now [dict get $fresh cq_$edge]
        set then [dict get $committed cq_$edge]
        if {abs($now - $then) > $spot_clock_to_q_ps} {
            lappend findings "$cell at $corner: clock-to-Q $edge [format %.4f $now] ps is\
[format %.4f [expr {abs($now - $then)}]] ps from the committed [format %.4f $then] ps, more than\
[number $spot_clock_to_q_ps] ps"
        }
    }
    foreach key [keys] {
        set value [dict get $fresh $key]
        set low [dict get $committed ${key}_low]
        set high [dict get $committed ${key}_high]
        if {$value < $low - $rounding_ps || $value > $high + $rounding_ps} {
            lappend findings "$cell [label $key] at $corner: [format %.4f $value] ps is outside the committed\
final bracket from [format %.4f $low] to [format %.4f $high] ps"
        }
    }
    return $findings
}

# Cell group of a kit flip-flop, from a Liberty file read once
proc aperture::kit_group {path cell} {
    variable texts
    if {![dict exists $texts $path]} {
        if {![file isfile $path] || [catch {open $path r} channel]} {
            error "aperture: cannot read $path"
        }
        dict set texts $path [dict create text [read $channel] groups {}]
        close $channel
    }
    if {![dict exists $texts $path groups $cell]} {
        if {[catch {liberty_reader::cell_group [dict get $texts $path text] $cell $path} group]} {
            error "aperture: $cell: $group"
        }
        dict set texts $path groups $cell $group
    }
    return [dict get $texts $path groups $cell]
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

# Extract the flip-flops and write their model includes: {cell {ports PORTS models {corner LINE ..}} ..}.
# LIBRARY full reads the kit's whole library instead of the include, for a comparison.
proc aperture::inputs {cells corners folder library} {
    ngspice::prepare $folder
    set netlists [file join $folder extracted]
    extract $cells $netlists
    set result {}
    foreach cell $cells {
        set netlist [file join $netlists $cell.spice]
        dict set result $cell ports [ports $netlist $cell]
        foreach corner $corners {
            if {$library eq "full"} {
                set line ".lib \"[kit_path {sky130A libs.tech combined sky130.lib.spice}]\" [dict get $corner process]"
            } else {
                set include [models::include $corner [list $netlist] [file join $folder models]]
                set line ".include \"models/[file tail $include]\""
            }
            dict set result $cell models [dict get $corner name] $line
        }
    }
    return $result
}

# Write the deck of CELL at CORNER, seeded from SEEDS, and give its name
proc aperture::write_deck {cell corner seeds} {
    variable context
    set name [dict get $corner name]
    set deck ${cell}_$name.sp
    set plans [plans $seeds]
    dict set context plans $cell $name $plans
    deck [file join [dict get $context folder] $deck] $cell [dict get $context inputs $cell models $name] \
        ".include \"extracted/$cell.spice\"" [dict get $context inputs $cell ports] $corner \
        [stop [dict get $context kits $cell $name clock_to_q]] $plans
    return $deck
}

# Decks of every flip-flop in order, each after its family head
proc aperture::deck_names {cells corners} {
    set names {}
    foreach cell $cells {
        foreach corner $corners {
            lappend names ${cell}_[dict get $corner name].sp
        }
    }
    return $names
}

# Write and queue the decks of a head's siblings, seeded from the head's results
proc aperture::seed {head name} {
    variable context
    set result [results $head [ngspice::records ${head}_$name.sp] [dict get $context plans $head $name]]
    foreach cell [dict get $context cells] {
        if {$cell ne $head && [dict get $context heads $cell] eq $head} {
            set deck [write_deck $cell [dict get $context corners $name] [seeds $result]]
            ngspice::add [dict create deck $deck check aperture::record_check]
        }
    }
}

# Run every flip-flop at every corner, the heads first: {measured {cell {corner results ..} ..} runs N}
proc aperture::measure {} {
    variable context
    set jobs {}
    foreach cell [dict get $context cells] {
        if {[dict get $context heads $cell] ne $cell} {
            continue
        }
        dict for {name corner} [dict get $context corners] {
            lappend jobs [dict create deck [write_deck $cell $corner {}] check aperture::record_check \
                then [list aperture::seed $cell $name]]
        }
    }
    say "running [llength $jobs] decks of family heads in [dict get $context folder], each seeding its siblings"
    set records [ngspice::run [dict get $context folder] $jobs]
    set usage [ngspice::usage]
    say "[dict get $usage starts] ngspice starts, [format %.0f [dict get $usage busy]] core-seconds in ngspice"
    set measured {}
    set runs 0
    foreach cell [dict get $context cells] {
        foreach name [dict keys [dict get $context corners]] {
            set deck ${cell}_$name.sp
            incr runs [llength [dict get $records $deck]]
            dict set measured $cell $name [results $cell [dict get $records $deck] [dict get $context plans $cell $name]]
        }
    }
    return [dict create measured $measured runs $runs busy [dict get $usage busy]]
}

# Run the spot check's flip-flop again and hold it to COMMITTED: {findings {..} fresh {..} seconds S}
proc aperture::spot {committed} {
    variable context
    variable spot_cell
    set names [dict keys [dict get $context corners]]
    set jobs [lmap name $names {dict create deck ${spot_cell}_$name.sp check aperture::record_check}]
    say "spot check: running $spot_cell at [join $names { and }] again"
    set begin [clock milliseconds]
    set records [ngspice::run [dict get $context folder] $jobs]
    set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
    set findings {}
    set fresh {}
    foreach name $names {
        set result [results $spot_cell [dict get $records ${spot_cell}_$name.sp] [dict get $context plans $spot_cell $name]]
        dict set fresh $name $result
        lappend findings {*}[spot_findings $spot_cell $name $result [dict get $committed $spot_cell $name]]
    }
    say "spot check done in [format %.1f $seconds] s with [llength $findings] findings"
    return [dict create findings $findings fresh $fresh seconds $seconds]
}

# Format a figure in ps
proc aperture::ps {value} {
    return [format %.1f $value]
}

# Narrowest and widest aperture of a polarity at a corner: {cell value cell value}
proc aperture::extremes {cells measured corner polarity} {
    set sorted [lsort -real -index 1 [lmap cell $cells {list $cell [dict get $measured $cell $corner $polarity]}]]
    return [concat [lindex $sorted 0] [lindex $sorted end]]
}

# How the searches of a corner ended: secant steps, the widest final brackets and the fallbacks
proc aperture::bracket_summary {cells measured corner} {
    set summary [dict create searches 0 secant 0 secant_width 0.0 open {} open_width 0.0 fallback {}]
    foreach cell $cells {
        set result [dict get $measured $cell $corner]
        foreach key [keys] {
            set width [expr {[dict get $result ${key}_high] - [dict get $result ${key}_low]}]
            set name "[short $cell] [label $key]"
            dict incr summary searches
            if {[dict get $result ${key}_secant]} {
                dict incr summary secant
                dict set summary secant_width [expr {max([dict get $summary secant_width], $width)}]
            } else {
                dict lappend summary open $name
                dict set summary open_width [expr {max([dict get $summary open_width], $width)}]
            }
            if {[dict get $result ${key}_fallback]} {
                dict lappend summary fallback $name
            }
        }
    }
    return $summary
}

# Tables of the apertures at each corner, with how the searches ended
proc aperture::aperture_lines {cells corners measured} {
    set lines {}
    foreach corner $corners {
        set name [dict get $corner name]
        lappend lines "## Apertures at $name" "" \
            "| Flip-flop | CQ rise (ps) | CQ fall (ps) | setup(rise) | setup(fall) | hold(rise) | hold(fall) | rising glitch | falling glitch |" \
            "|---|---:|---:|---:|---:|---:|---:|---:|---:|"
        foreach cell $cells {
            set result [dict get $measured $cell $name]
            set row "| `[short $cell]` |"
            foreach key {cq_rise cq_fall setup_rise setup_fall hold_rise hold_fall rising falling} {
                append row " [ps [dict get $result $key]] |"
            }
            lappend lines $row
        }
        set summary [bracket_summary $cells $measured $name]
        set text "All figures in ps. [dict get $summary secant] of [dict get $summary searches] searches end on a\
secant step, whose final bracket was at most [ps [dict get $summary secant_width]] ps wide."
        if {[llength [dict get $summary open]]} {
            append text " In [join [dict get $summary open] {, }] no run past the push-out point made a Q edge, so\
the figure is the passing end of a bracket at most [ps [dict get $summary open_width]] ps wide."
        }
        set fallback [dict get $summary fallback]
        append text [expr {[llength $fallback] ? " The seeded bracket of [join $fallback {, }] did not straddle,\
so [expr {[llength $fallback] > 1 ? "these searches" : "this search"}] ran the wide bracket." : " No seeded\
bracket fell back to the wide one."}]
        lappend lines "" $text
        set negative [lmap cell $cells {
            set result [dict get $measured $cell $name]
            expr {min([dict get $result rising], [dict get $result falling]) < 0 ? [short $cell] : [continue]}
        }]
        if {[llength $negative]} {
            lappend lines "The setup and hold windows of [join $negative {, }] do not overlap for one glitch polarity,\
so its aperture is below zero and EQ 2 counts every glitch of that polarity."
        }
        foreach polarity {rising falling} {
            lassign [extremes $cells $measured $name $polarity] narrow narrow_value wide wide_value
            lappend lines "The narrowest $polarity aperture is [ps $narrow_value] ps (`[short $narrow]`) and the widest\
[ps $wide_value] ps (`[short $wide]`)."
        }
        lappend lines ""
    }
    return $lines
}

# Kit comparison table and its failures: {lines failures}
proc aperture::kit_lines {cells corners measured kits} {
    variable kit_bound_pct
    set lines [list "## Kit comparison" "" \
        "The kit's Liberty defines setup the same way (`violation_delay_degrade_pct : 10`). Setup(fall) is held\
within [number $kit_bound_pct]% of the kit's at the tables' first point (10 ps on D and CLK), and it must be above\
setup(rise) as it is there. Setup(rise) is shown only, because its gap to the kit is near the gap between the\
edges." "" \
        "| Flip-flop | Corner | setup(fall) (ps) | kit (ps) | apart (%) | setup(rise) (ps) | kit (ps) | verdict |" \
        "|---|---|---:|---:|---:|---:|---:|---|"]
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
            lappend lines "| `[short $cell]` | $name | [ps [dict get $result setup_fall]] |\
[ps [dict get $kit fall]] | [format %.0f $apart] | [ps [dict get $result setup_rise]] | [ps [dict get $kit rise]] |\
[expr {[llength $findings] ? "fail" : "pass"}] |"
        }
    }
    lappend lines ""
    return [list $lines $failures]
}

# EQ 2 over the strike widths: {lines z_lines}
proc aperture::eq2_lines {cells corners measured glitches} {
    set period [expr {[spec::var clock_period_ns] * 1e3}]
    set lines [list "## EQ 2 over the strike widths" "" \
        "z(k) = (width - aperture) / Tc where the width reaches the aperture and 0 below it, with Tc =\
[format %g [spec::var clock_period_ns]] ns. A strike with the chain input at 0 leaves a falling glitch at n4 and one\
with the input at 1 a rising glitch. Masked strikes have width 0 and z = 0. `build/aperture/z.csv` holds z for\
every width and flip-flop, and the table gives it for the narrowest and the widest aperture of each polarity." ""]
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
            lassign [extremes $cells $measured $name $polarity] narrow narrow_value wide wide_value
            set narrow_z [z $width $narrow_value $period]
            set wide_z [z $width $wide_value $period]
            if {$wide_z == 0} {
                lappend filtered "[ps $width] ps (n$node, input $state, [format %.0f $charge] fC)"
            }
            lappend lines "| n$node | $state | [format %.1f $charge] | [ps $width] | $polarity | [format %.4f $narrow_z] | [format %.4f $wide_z] |"
        }
        lappend lines "" "$masked strikes at $name are masked (z = 0 for every flip-flop)." \
            "The widest aperture filters [expr {[llength $filtered] ? [join $filtered {, }] : "none of the other widths"}]." ""
    }
    return [list $lines $z_lines]
}

# The committed report: how it was measured, the apertures, the kit comparison and EQ 2
proc aperture::report {cells corners measured kits glitches run values} {
    variable transition_ns
    variable load_pf
    variable long_ns
    variable brackets
    variable bisections
    variable seed_half_ns
    variable spot_cell
    variable spot_clock_to_q_ps
    variable ci_record
    set heads [heads $cells]
    set families [lmap cell $cells {expr {[dict get $heads $cell] eq $cell ? "`[short [family $cell]]`" : [continue]}}]
    set wide_runs [expr {[llength $cells] * [llength $corners] * 4 * ($bisections + 3)}]
    lassign [dict get $brackets setup] setup_low setup_high
    lassign [dict get $brackets hold] hold_low hold_high
    set last [expr {($setup_high - $setup_low) / 2.0 ** $bisections * 1e3}]
    set stage ""
    if {[dict size $ci_record]} {
        set stage " The whole stage took [dict get $ci_record seconds] s on [dict get $ci_record cores] cores with\
extraction ([dict get $ci_record run])."
    }
    set lines [list "<!-- Generated by study/aperture.tcl (make aperture); do not edit. -->" "" "# Aperture window" "" \
        "This page gives setup and hold of the kit flip-flops that the specification names, on their netlists from\
`signoff extract`, and EQ 2 of Logic SER Reduction through Flipflop Redesign (section 2.1) over the output widths of\
the strike benches in [join [lmap path $values {string cat `$path`}] {, }]. It gates nothing. `make aperture` wrote\
it from the run that started at [dict get $run started] and took [format %.0f [dict get $run seconds]] s on\
[dict get $run cores] cores with extraction. It made [dict get $run runs] ngspice runs in\
[format %.0f [dict get $run busy]] core-seconds, [dict get $run search_runs] of them in searches, where wide brackets\
alone would take $wide_runs." "" \
        "## Searches" "" \
        "Setup is the D-to-CLK offset at which clock-to-Q is [spec::var aperture_pushout_pct]% above its value with D\
[format %.0f [expr {$long_ns * 1e3}]] ps ahead, and hold is the CLK-to-D offset after the edge at which the same holds\
for the value stored before D changed back. D and CLK have [ps [expr {$transition_ns * 1e3}]] ps transitions (20 to\
80%), Q drives [format %g [expr {$load_pf * 1e3}]] fF, and set and reset are held inactive. A run in which Q makes no\
edge counts as past the push-out point." "" \
        "The first flip-flop of each family ([join $families {, }]) searches a wide bracket (setup from\
[format %.0f [expr {$setup_low * 1e3}]] to [format %.0f [expr {$setup_high * 1e3}]] ps, hold from\
[format %.0f [expr {$hold_low * 1e3}]] to [format %.0f [expr {$hold_high * 1e3}]] ps) with both ends, $bisections\
bisections and one secant step. A drive sibling starts from its head's value at the same corner, plus and minus\
[format %.0f [expr {$seed_half_ns * 1e3}]] ps, which covers the largest spread between siblings in the first report\
(8.3 ps) and a head's final bracket (up to [ps $last] ps). After [seeded_bisections setup] bisections its bracket is\
[ps $last] ps wide, as in the wide search, before the secant step. Both seeded ends run first, and where they do not\
straddle the push-out point, the search runs the wide bracket instead." "" \
        "Every flip-flop and corner runs in an ngspice process of its own, through the model include of\
`tcl/models.tcl` with the kit's files for `sky130_fd_pr__special_nfet_01v8`. A start took 0.21 s on one core through\
the include and 6.6 s with the full library, and a second flip-flop sourced into a running process took 0.18 s, so\
sharing processes saves nothing (`dfxtp_1` at tt, 2026-12-20). The include and the full library printed the same\
results for `dfxtp_1` at tt and ss (`tests/cases/aperture/dfxtp_1_*.results`)." "" \
        "A rising glitch on a low D is latched only if it covers setup(rise) and hold(fall), and a falling glitch\
on a high D takes setup(fall) and hold(rise)." "" \
        "## Stamp and spot check" "" \
        "`doc/aperture.stamp` holds a line for each deck with the hash of the deck, every file that it reads and\
`ngspice --version`, with the run folder, the project root and PDK_ROOT replaced by tokens. `doc/aperture.results`\
holds clock-to-Q and each search's value, final bracket, secant step and fallback. `make` and `make test` write the\
decks again and compare the stamp. If it differs, the stage fails and names the first deck or file that differs, and\
you run `make aperture` and commit this page with its stamp and results. If it matches, `[short $spot_cell]` runs\
again at every corner and each search must land in its committed final bracket, with clock-to-Q within\
[number $spot_clock_to_q_ps] ps. EQ 2 is then evaluated from the fresh strike widths into `build/aperture/`. In this\
run the spot check took [format %.0f [dict get $run spot_seconds]] s on [dict get $run cores] cores.$stage" ""]
    lappend lines {*}[aperture_lines $cells $corners $measured]
    lassign [kit_lines $cells $corners $measured $kits] kit_text failures
    lappend lines {*}$kit_text
    lassign [eq2_lines $cells $corners $measured $glitches] eq2_text z_lines
    lappend lines {*}$eq2_text
    return [list [join $lines \n] [join $z_lines \n] $failures]
}

# The short report of the chain's check: stamp, spot check, kit comparison and EQ 2
proc aperture::check_report {cells corners committed kits glitches check} {
    variable spot_cell
    set lines [list "<!-- Generated by study/aperture.tcl (make aperture-run); do not edit. -->" "" "# Aperture check" "" \
        "Run at [dict get $check started] against `[dict get $check report]`, in [format %.0f [dict get $check seconds]] s\
with extraction." ""]
    set difference [dict get $check difference]
    if {$difference ne ""} {
        lappend lines "The stamp differs from the committed one: $difference. Regenerate the report and its stamp\
with `make aperture`. The spot check did not run." ""
    } else {
        lappend lines "The decks and every file that they read equal the committed stamp." "" \
            "| Flip-flop | Corner | Figure | Fresh (ps) | Committed (ps) | Final bracket (ps) |" \
            "|---|---|---|---:|---:|---|"
        dict for {name fresh} [dict get $check fresh] {
            set old [dict get $committed $spot_cell $name]
            foreach key [concat cq_rise cq_fall [keys]] {
                set bracket [expr {[dict exists $old ${key}_low] ?
                    "[format %.4f [dict get $old ${key}_low]] to [format %.4f [dict get $old ${key}_high]]" : ""}]
                lappend lines "| `[short $spot_cell]` | $name | $key | [format %.4f [dict get $fresh $key]] |\
[format %.4f [dict get $old $key]] | $bracket |"
            }
        }
        set findings [dict get $check findings]
        lappend lines "" [expr {[llength $findings] ? "The spot check fails: [join $findings {; }]." :
            "Every search landed in its committed final bracket."}] ""
    }
    lassign [kit_lines $cells $corners $committed $kits] kit_text failures
    lappend lines {*}$kit_text
    lassign [eq2_lines $cells $corners $committed $glitches] eq2_text z_lines
    lappend lines {*}$eq2_text
    return [list [join $lines \n] [join $z_lines \n] $failures]
}

proc aperture::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Stamp every deck of the run
proc aperture::stamp {cells corners} {
    variable context
    set version [version]
    set hashes {}
    return [lmap deck [deck_names $cells $corners] {deck_stamp [dict get $context folder] $deck $version hashes}]
}

# Full measurement: every search, then the stamp, the results and the report
proc aperture::measure_mode {cells corners kits glitches values paths library} {
    variable context
    set started [clock format [clock seconds] -format "%Y-%m-%d %H:%M" -gmt 1]
    set begin [clock milliseconds]
    dict set context inputs [inputs $cells $corners [dict get $context folder] $library]
    set outcome [measure]
    set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
    set measured [dict get $outcome measured]
    set runs [dict get $outcome runs]
    say "measured [llength $cells] flip-flops at [llength $corners] corners in [format %.0f $seconds] s, $runs runs"

    # Write the stamp and results in the run folder, read them back and repeat the spot check against them
    set folder [dict get $context folder]
    set stamp [stamp_text [stamp $cells $corners]]
    set results [results_text $cells $corners $measured]
    write [file join $folder aperture.stamp] $stamp
    write [file join $folder aperture.results] $results
    read_stamp [file join $folder aperture.stamp]
    set committed [read_results [file join $folder aperture.results] $cells $corners]
    set spot [spot $committed]
    if {[llength [dict get $spot findings]]} {
        error "aperture: the spot check does not repeat this run: [join [dict get $spot findings] {; }]"
    }

    set run [dict create started "$started UTC" seconds $seconds cores [ngspice::cores] runs $runs \
        busy [dict get $outcome busy] \
        search_runs [expr {$runs - 2 * [llength $cells] * [llength $corners]}] spot_seconds [dict get $spot seconds]]
    lassign [report $cells $corners $measured $kits $glitches $run $values] text z_text failures
    write [dict get $paths report] $text
    write [dict get $paths stamp] $stamp
    write [dict get $paths results] $results
    write [file join $folder z.csv] $z_text
    say "wrote [dict get $paths report], [dict get $paths stamp], [dict get $paths results] and z.csv"
    foreach failure $failures {
        say "kit comparison fails: $failure"
    }
    return [expr {[llength $failures] ? 1 : 0}]
}

# The chain's check: the stamp, the spot check and EQ 2 over fresh strike widths, against the committed report
proc aperture::check_mode {cells corners kits glitches paths} {
    variable root
    variable context
    set started [clock format [clock seconds] -format "%Y-%m-%d %H:%M" -gmt 1]
    set begin [clock milliseconds]
    set committed_stamp [read_stamp [dict get $paths stamp]]
    set committed [read_results [dict get $paths results] $cells $corners]
    set folder [dict get $context folder]
    dict set context inputs [inputs $cells $corners $folder include]

    # Write every deck, the siblings seeded from the committed results of their heads
    foreach cell $cells {
        set head [dict get $context heads $cell]
        dict for {name corner} [dict get $context corners] {
            write_deck $cell $corner [expr {$head eq $cell ? {} : [seeds [dict get $committed $head $name]]}]
        }
    }
    set fresh [stamp $cells $corners]
    write [file join $folder aperture.stamp] [stamp_text $fresh]
    set difference [stamp_difference $committed_stamp $fresh]
    set failures {}
    set report [dict get $paths report]
    if {[string first $root/ $report] == 0} {
        set report [string range $report [string length $root/] end]
    }
    set check [dict create started "$started UTC" report $report difference $difference \
        findings {} fresh {}]
    if {$difference ne ""} {
        lappend failures "the committed report is stale: $difference; regenerate doc/aperture.md, its stamp and\
its results with `make aperture` and commit them"
    } else {
        say "the [llength $fresh] decks equal the committed stamp"
        set spot [spot $committed]
        dict set check findings [dict get $spot findings]
        dict set check fresh [dict get $spot fresh]
        lappend failures {*}[lmap finding [dict get $spot findings] {string cat "spot check: " $finding}]
    }
    dict set check seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
    lassign [check_report $cells $corners $committed $kits $glitches $check] text z_text kit_failures
    write [file join $folder report.md] $text
    write [file join $folder z.csv] $z_text
    say "wrote [file join $folder report.md] and z.csv in [format %.0f [dict get $check seconds]] s"
    lappend failures {*}[lmap failure $kit_failures {string cat "kit comparison fails: " $failure}]
    foreach failure $failures {
        say $failure
    }
    return [expr {[llength $failures] ? 1 : 0}]
}

# Measure with -measure, or check the committed report as the chain does
proc aperture::main {arguments} {
    variable root
    variable context
    variable spot_cell
    set folder [file join $root build aperture]
    set report [file join $root doc aperture.md]
    set config [file join $root signoff zora.toml]
    set values {}
    set cells {}
    set only {}
    set mode check
    set library include
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -measure {set mode measure}
            -run {set arguments [lassign $arguments folder]}
            -report {set arguments [lassign $arguments report]}
            -values {set arguments [lassign $arguments path]; lappend values $path}
            -corner {set arguments [lassign $arguments name]; lappend only $name}
            -library {set arguments [lassign $arguments library]}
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
    if {$library ni {include full}} {
        error "aperture: -library takes include or full, not '$library'"
    }
    if {$library eq "full" && $mode ne "measure"} {
        error "aperture: -library full serves only -measure"
    }
    spec::load
    if {![llength $cells]} {
        set cells [spec::var aperture_cells]
    }
    if {$spot_cell ni $cells} {
        error "aperture: the spot check's flip-flop $spot_cell is not among [join $cells {, }]"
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

    # Strike widths first, so a missing file fails before the runs; EQ 2 needs the strike rows alone
    set plan [plot::plan $config]
    set table {}
    set places {}
    foreach path $values {
        plot::read_values $path $plan table places
    }
    plot::check_complete [dict replace $plan widths {}] $table $values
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

    set context [dict create folder [file normalize $folder] cells $cells heads [heads $cells] kits $kits \
        corners [dict create {*}[concat {*}[lmap corner $corners {list [dict get $corner name] $corner}]]] plans {}]
    set paths [dict create report $report stamp [file rootname $report].stamp results [file rootname $report].results]
    if {$mode eq "measure"} {
        return [measure_mode $cells $corners $kits $glitches $values $paths $library]
    }
    return [check_mode $cells $corners $kits $glitches $paths]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {aperture::main $argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
