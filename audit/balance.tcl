# Rise and fall balance of the Liberty

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spec.tcl]
source [file join $root tcl ngspice.tcl]
source [file join $root tcl liberty.tcl]
source [file join $root tcl models.tcl]
source [file join $root char arcs.tcl]

namespace eval balance {
    variable root $::root

    # run edges closer than this are not judged, and the largest gap to the Liberty, ps
    variable balanced_ps 0.5
    variable bar_ps 1.0

    # passes of the chain transition's fixed point
    variable fixed_point_passes 30

    # input start, settling allowance and step limits, ns
    variable first_ns 0.05
    variable settle_share 6.0
    variable settle_base_ns 0.2
    variable step_range_ns {0.0002 0.002}
    variable steps_per_edge 50.0

    variable libraries {}
    variable extracted [file join $::root build extracted]
}

# Print a progress line
proc balance::say {text} {
    puts "balance: $text"
    flush stdout
}

# Format a number for a deck
proc balance::number {value} {
    return [format %.6g $value]
}

# Corners of the spec, each with the Liberty that the sign-off configuration names
proc balance::corners {config} {
    set settings [spec::read $config]
    if {![dict exists $settings corner]} {
        error "balance: no corner in $config"
    }
    set result {}
    foreach corner [spec::corners] {
        set name [dict get $corner name]
        set path ""
        foreach entry [dict get $settings corner] {
            if {[dict get $entry name] eq $name && [dict exists $entry lib]} {
                set path [lindex [dict get $entry lib] 0]
            }
        }
        if {$path eq ""} {
            error "balance: $config names no Liberty for corner $name"
        }
        dict set corner lib $path
        lappend result $corner
    }
    return $result
}

# Read a Liberty once
proc balance::library {path} {
    variable libraries
    if {![dict exists $libraries $path]} {
        dict set libraries $path [liberty_reader::read $path]
    }
    return [dict get $libraries $path]
}

# Thresholds of the library, in shares of the supply
proc balance::thresholds {library path} {
    set result {}
    foreach {key name} {
        input_rise input_threshold_pct_rise input_fall input_threshold_pct_fall
        output_rise output_threshold_pct_rise output_fall output_threshold_pct_fall
        lower_rise slew_lower_threshold_pct_rise lower_fall slew_lower_threshold_pct_fall
        upper_rise slew_upper_threshold_pct_rise upper_fall slew_upper_threshold_pct_fall
    } {
        set value [liberty_reader::attribute $library $name ""]
        if {![string is double -strict $value] || $value <= 0 || $value >= 100} {
            error "balance: $path: cannot read $name '$value'"
        }
        dict set result $key [expr {$value / 100.0}]
    }

    # The ramp below takes the tables' transition as the measured one
    set derate [liberty_reader::attribute $library slew_derate_from_library ""]
    if {![string is double -strict $derate] || $derate != 1} {
        error "balance: $path: slew_derate_from_library '$derate' is not 1"
    }
    set time [string trim [liberty_reader::attribute $library time_unit ""] \"]
    if {$time ne "1ns"} {
        error "balance: $path: time_unit '$time' is not 1ns"
    }
    set load [join [liberty_reader::complex $library capacitive_load_unit] ,]
    if {[string tolower $load] ne "1,pf"} {
        error "balance: $path: capacitive_load_unit '$load' is not 1 pf"
    }
    return $result
}

# Timing arcs of a cell: input, output, sense, input capacitance and the four tables
proc balance::arcs_of {library path cell} {
    if {[catch {liberty_reader::group $library cell $cell} group]} {
        error "balance: $cell: no cell group in $path"
    }
    set result {}
    foreach pin [liberty_reader::groups $group pin] {
        set output [lindex $pin 1 0]
        foreach timing [liberty_reader::groups $pin timing] {
            set input [string trim [liberty_reader::attribute $timing related_pin ""] \"]
            set sense [liberty_reader::attribute $timing timing_sense ""]
            if {$sense ni {positive_unate negative_unate}} {
                error "balance: $cell: arc $input to $output has timing sense '$sense'"
            }
            set tables {}
            foreach name {cell_rise cell_fall rise_transition fall_transition} {
                if {![llength [liberty_reader::groups $timing $name]]} {
                    error "balance: $cell: no $name table from $input to $output in $path"
                }
                dict set tables $name [liberty_reader::table [liberty_reader::group $timing $name]]
            }
            if {[catch {liberty_reader::group $group pin $input} input_pin]} {
                error "balance: $cell: no pin $input in $path"
            }
            set capacitance [liberty_reader::attribute $input_pin capacitance ""]
            if {![string is double -strict $capacitance] || $capacitance <= 0} {
                error "balance: $cell: cannot read the capacitance of $input in $path"
            }
            lappend result [dict create input $input output $output sense $sense \
                capacitance $capacitance tables $tables]
        }
    }
    return $result
}

# One table of an arc at a point, ns
proc balance::lookup {arc name slew load} {
    lassign [dict get $arc tables $name] slews loads rows
    return [arcs::interpolate $slews $loads $rows $slew $load]
}

# Largest load of the arc's tables, pF
proc balance::largest_load {arc} {
    set largest 0.0
    foreach name {cell_rise cell_fall rise_transition fall_transition} {
        set largest [expr {max($largest, [lindex [dict get $arc tables $name] 1 end])}]
    }
    return $largest
}

# Transition that a chain of the cell passes on at LOAD, the mean of both edges, ns.
# The mean is the same for a Liberty whose rise and fall tables were swapped.
proc balance::chain_slew {arc load} {
    variable fixed_point_passes
    set slew [lindex [dict get $arc tables rise_transition] 0 0]
    for {set pass 0} {$pass < $fixed_point_passes} {incr pass} {
        set slew [expr {([lookup $arc rise_transition $slew $load] + [lookup $arc fall_transition $slew $load]) / 2.0}]
    }
    return $slew
}

# The two points of a cell: a fanout of four at the chain's transition, and the largest load
proc balance::points {arc} {
    set fanout [spec::var chain_fanout]
    set fo4 [expr {$fanout * [dict get $arc capacitance]}]
    set slew [chain_slew $arc $fo4]
    return [list [dict create name fo$fanout slew $slew load $fo4] \
        [dict create name max slew $slew load [largest_load $arc]]]
}

# Subcircuit ports of an extracted netlist
proc balance::ports {path cell} {
    if {[catch {ngspice::subckt_ports $path $cell} ports]} {
        error "balance: $cell: $ports"
    }
    return $ports
}

# Node of a port in the deck
proc balance::node {port arc} {
    switch -- $port {
        VPWR - VPB {return vpwr}
        VGND - VNB {return 0}
    }
    if {$port eq [dict get $arc input]} {
        return in
    }
    if {$port eq [dict get $arc output]} {
        return out
    }
    return open_[string tolower $port]
}

# Output edges after an input rise and after an input fall
proc balance::edges {arc} {
    if {[dict get $arc sense] eq "positive_unate"} {
        return {rise fall}
    }
    return {fall rise}
}

# Write the ramp-and-capacitor deck of one arc at one corner
proc balance::deck {path cell netlist ports arc corner thresholds points} {
    variable first_ns
    variable settle_share
    variable settle_base_ns
    variable step_range_ns
    variable steps_per_edge
    set netlist [file normalize $netlist]
    set models [models::include $corner [list $netlist]]
    set vdd [dict get $corner vdd]
    set instance Xdut
    foreach port $ports {
        append instance " " [node $port $arc]
    }
    append instance " " $cell
    set lines [list "* balance: $cell [dict get $arc input] to [dict get $arc output],\
ramp and capacitor, corner [dict get $corner name]" "" \
        "* models and cell" \
        ".include \"$models\"" \
        ".include \"$netlist\"" \
        ".temp [dict get $corner temp]" "" \
        "* supply, input ramp and load" \
        "Vpwr vpwr 0 $vdd" \
        "Vin in 0 PULSE(0 $vdd 0.05n 10p 10p 1n 100n)" \
        $instance \
        "Cload out 0 1f" "" ".control"]

    # Ramp up, then down once the output has settled
    lassign [edges $arc] after_rise after_fall
    lassign $step_range_ns shortest longest
    set index 0
    foreach point $points {
        incr index
        set slew [dict get $point slew]
        set load [dict get $point load]
        set ramp [expr {$slew / ([dict get $thresholds upper_rise] - [dict get $thresholds lower_rise])}]
        set slowest 0.0
        set quickest $ramp
        foreach name {cell_rise cell_fall rise_transition fall_transition} {
            set value [lookup $arc $name $slew $load]
            set slowest [expr {max($slowest, $value)}]
            if {[string match *transition $name]} {
                set quickest [expr {min($quickest, $value)}]
            }
        }
        set window [expr {$ramp + $settle_share * $slowest + $settle_base_ns}]
        set second [expr {$first_ns + $window}]
        set stop [expr {$second + $window}]
        set step [expr {max($shortest, min($longest, $quickest / $steps_per_edge))}]
        set flat [expr {$window - $ramp}]
        lappend lines "* point $index, [dict get $point name]: [number $slew] ns, [number $load] pF" \
            "alter cload [number [expr {$load * 1e-12}]]" \
            "alter @vin\[pulse\] = \[ 0 $vdd [number $first_ns]n [number $ramp]n [number $ramp]n [number $flat]n 1000n \]" \
            "tran [number $step]n [number $stop]n 0 [number $step]n"
        set result "RESULT point=$index"
        foreach input {rise fall} output [list $after_rise $after_fall] from [list $first_ns $second] {
            set in_level [number [expr {[dict get $thresholds input_$input] * $vdd}]]
            set out_level [number [expr {[dict get $thresholds output_$output] * $vdd}]]
            set lower [number [expr {[dict get $thresholds lower_$output] * $vdd}]]
            set upper [number [expr {[dict get $thresholds upper_$output] * $vdd}]]
            if {$output eq "rise"} {
                set slew_measure "trig v(out) val=$lower rise=1 targ v(out) val=$upper rise=1"
            } else {
                set slew_measure "trig v(out) val=$upper fall=1 targ v(out) val=$lower fall=1"
            }
            lappend lines \
                "meas tran delay_$output trig v(in) val=$in_level $input=1 targ v(out) val=$out_level $output=1" \
                "meas tran slew_$output $slew_measure"
            append result " delay_$output=\$&delay_$output slew_$output=\$&slew_$output"
        }
        lappend lines "echo \"$result\""
    }
    lappend lines ".endc" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Run rise and fall at the points of each job, in ps: {job {point {delay_rise .. slew_fall ..} ..} ..}
proc balance::measure {folder jobs} {
    ngspice::prepare $folder
    set decks {}
    foreach job $jobs {
        dict with job {
            deck [file join $folder $name.sp] $cell $netlist $ports $arc $corner $thresholds $points
        }
        lappend decks [dict create deck [dict get $job name].sp count [llength [dict get $job points]] \
            keys {point delay_rise delay_fall slew_rise slew_fall}]
    }
    set records [ngspice::run $folder $decks]
    set result {}
    foreach job $jobs {
        set name [dict get $job name]
        set figures {}
        foreach record [dict get $records $name.sp] {
            set point [dict get $record point]
            foreach key {delay_rise delay_fall slew_rise slew_fall} {
                dict set figures $point $key [expr {[dict get $record $key] * 1e12}]
            }
        }
        dict set result $name $figures
    }
    return $result
}

# Judge one kind at one point from the run's and the Liberty's rise minus fall, ps
proc balance::judge {run_rise run_fall liberty_rise liberty_fall} {
    variable balanced_ps
    variable bar_ps
    set run [expr {$run_rise - $run_fall}]
    set liberty [expr {$liberty_rise - $liberty_fall}]
    if {abs($run) <= $balanced_ps} {
        return [list balanced $run $liberty]
    }
    if {$run * $liberty <= 0} {
        return [list sign $run $liberty]
    }
    if {abs($liberty - $run) > $bar_ps} {
        return [list gap $run $liberty]
    }
    return [list ok $run $liberty]
}

# Judge one arc at one corner: the verdict, the findings and a text of the differences
proc balance::verdict {arc figures points} {
    set findings {}
    set texts {}
    set judged 0
    set index 0
    foreach point $points {
        incr index
        set slew [dict get $point slew]
        set load [dict get $point load]
        set parts {}
        foreach kind {delay slew} rise_table {cell_rise rise_transition} fall_table {cell_fall fall_transition} {
            set liberty_rise [expr {[lookup $arc $rise_table $slew $load] * 1e3}]
            set liberty_fall [expr {[lookup $arc $fall_table $slew $load] * 1e3}]
            lassign [judge [dict get $figures $index ${kind}_rise] [dict get $figures $index ${kind}_fall] \
                $liberty_rise $liberty_fall] outcome run liberty
            lappend parts [format "%s %+.2f/%+.2f" $kind $run $liberty]
            switch -- $outcome {
                ok {incr judged}
                sign {lappend findings "[dict get $point name] $kind sign"}
                gap {lappend findings "[dict get $point name] $kind [format %.2f [expr {abs($liberty - $run)}]] ps apart"}
            }
        }
        lappend texts [format "%s at %.1f fF, %.1f ps: %s" [dict get $point name] [expr {$load * 1e3}] \
            [expr {$slew * 1e3}] [join $parts { }]]
    }
    if {[llength $findings]} {
        set outcome FAIL
    } elseif {$judged} {
        set outcome pass
    } else {
        set outcome balanced
    }
    return [list $outcome $findings [join $texts "  "]]
}

# Plan the decks of the cells at the corners: {jobs entries}
proc balance::plan {cells corners} {
    variable root
    variable extracted
    set jobs {}
    set entries {}
    foreach cell $cells {
        set netlist [file join $extracted $cell.spice]
        foreach corner $corners {
            set path [file join $root [dict get $corner lib]]
            set library [library $path]
            set thresholds [thresholds $library $path]
            set arcs [arcs_of $library $path $cell]
            if {![llength $arcs]} {
                lappend entries [list $cell [dict get $corner name] - "no arc" ""]
                continue
            }
            set ports [ports $netlist $cell]
            set number 0
            foreach arc $arcs {
                incr number
                set job [dict create name ${cell}_[dict get $corner name]_$number cell $cell netlist $netlist \
                    ports $ports arc $arc corner $corner thresholds $thresholds points [points $arc]]
                lappend jobs $job
                lappend entries [list $cell [dict get $corner name] [dict get $arc input]-[dict get $arc output] \
                    job $job]
            }
        }
    }
    return [list $jobs $entries]
}

# Report the entries in the order of the cells: {lines failures}, each failure as cell, corner and arc
proc balance::report {entries results} {
    set failures {}
    set lines {}
    foreach entry $entries {
        lassign $entry cell corner name outcome job
        set text ""
        if {$outcome eq "job"} {
            set key [dict get $job name]
            if {![dict exists $results $key]} {
                error "balance: no run of $key"
            }
            lassign [verdict [dict get $job arc] [dict get $results $key] [dict get $job points]] \
                outcome findings text
            if {$outcome eq "FAIL"} {
                lappend failures [list $cell $corner $name]
                append text "  ([join $findings {, }])"
            }
        }
        lappend lines [string trimright [format "%-14s %-6s %-6s %-8s %s" $cell $corner $name $outcome $text]]
    }
    return [list $lines $failures]
}

# Check the cells at the corners: {lines failures}. A cell that cannot be planned fails alone.
proc balance::check {cells corners folder} {
    set jobs {}
    set entries {}
    set broken {}
    foreach cell $cells {
        if {[catch {plan [list $cell] $corners} planned]} {
            dict set broken $cell $planned
            continue
        }
        lassign $planned cell_jobs cell_entries
        lappend jobs {*}$cell_jobs
        lappend entries {*}$cell_entries
    }
    set results {}
    if {[llength $jobs]} {
        say "running [llength $jobs] decks in $folder"
        set results [measure $folder $jobs]
    }
    lassign [report $entries $results] lines failures
    dict for {cell message} $broken {
        lappend lines [format "%-14s %-6s %-6s %-8s %s" $cell - - FAIL $message]
        lappend failures [list $cell all -]
    }
    return [list $lines $failures]
}

# Check the named cells, or every cell of the sign-off configuration
proc balance::main {arguments} {
    variable root
    set config [file join $root signoff zora.toml]
    set folder [file join $root build balance]
    set out ""
    set only {}
    set cells {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -corner {set arguments [lassign $arguments name]; lappend only $name}
            -config {set arguments [lassign $arguments config]}
            -run {set arguments [lassign $arguments folder]}
            -out {set arguments [lassign $arguments out]}
            default {
                if {[string match -* $word]} {
                    error "balance: unknown option $word"
                }
                lappend cells $word
            }
        }
    }
    spec::load
    if {![llength $cells]} {
        set cells [dict get [spec::read $config] library cells]
    }
    set corners {}
    foreach corner [corners $config] {
        if {![llength $only] || [dict get $corner name] in $only} {
            lappend corners $corner
        }
    }
    foreach name $only {
        if {$name ni [lmap corner $corners {dict get $corner name}]} {
            error "balance: no corner $name"
        }
    }
    say "[llength $cells] cells at [join [lmap corner $corners {dict get $corner name}] {, }]"
    lassign [check $cells $corners [file normalize $folder]] lines failures
    set report [list "# rise minus fall at each point, run/Liberty in ps; judged where the run's edges differ by more than 0.5 ps" \
        [format "%-14s %-6s %-6s %-8s %s" cell corner arc verdict differences] {*}$lines]
    puts [join $report \n]
    if {$out ne ""} {
        file mkdir [file dirname $out]
        set channel [open $out w]
        puts $channel [join $report \n]
        close $channel
    }
    foreach failure $failures {
        lassign $failure cell corner name
        say "fails $cell at $corner, arc $name"
    }
    if {![llength $failures]} {
        say "every arc passes"
    }
    return [expr {[llength $failures] ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {balance::main $argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
