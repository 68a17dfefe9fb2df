# Buffer P/N sizing sweep

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing sweep.tcl]

# Fix the buffers, fingers and nfet width per finger of each stage
set designs {
    zr_buf_8 {fingers {2 8} nfet_widths {0.65 0.65}}
    zr_clkbuf_16 {fingers {4 14} nfet_widths {0.65 0.745}}
}
set ports {A VGND VNB VPB VPWR X}
set internal mid

# Fix the width sweep, um. Every pass after the first steps both widths
# over SPAN either side of the best typical pair of the pass before.
set sweep_first 1.30
set sweep_last 2.30
set passes {coarse {step 0.2 span ""} medium {step 0.05 span 0.1} fine {step 0.005 span 0.015}}

# Step the transient at 2 ps, since the buffer chains hold up to 4.5 times the devices of the inverter chain
set step_ps 2

# Pick one buffer
proc use_design {name} {
    global designs cell_name fingers nfet_widths
    if {![dict exists $designs $name]} {
        fail "unknown buffer '$name', expected one of [join [dict keys $designs] {, }]"
    }
    set cell_name $name
    set fingers [dict get $designs $name fingers]
    set nfet_widths [dict get $designs $name nfet_widths]
}

# List the fingers of the row as {gate drain width}, stage 1 first
proc buffer_fingers {widths} {
    global fingers internal
    lassign $fingers first second
    lassign $widths width1 width2
    return [concat [lrepeat $first [list A $internal $width1]] [lrepeat $second [list $internal X $width2]]]
}

# Write the schematic buffer
proc write_buffer {path} {
    global pfet nfet nfet_widths ports cell_name
    set channel [open $path w]
    puts $channel "* $cell_name schematic, pfet width per finger set by wp1 and wp2"
    puts $channel ".subckt $cell_name $ports"
    puts $channel [join [finger_lines n $nfet VGND VNB [buffer_fingers $nfet_widths]] \n]
    puts $channel [join [finger_lines p $pfet VPWR VPB [buffer_fingers {wp1 wp2}]] \n]
    puts $channel ".ends"
    close $channel
}

# List the chain nodes in order as {name voltage extreme}, where extreme
# is the direction the leading edge of the pulse takes at that node
proc chain_nodes {} {
    global stages internal
    set nodes [list {n0 v(n0) max}]
    for {set stage 1} {$stage <= $stages} {incr stage} {
        lappend nodes [list $internal$stage v(xstage$stage.$internal) min] [list n$stage v(n$stage) max]
    }
    return $nodes
}

# List the timed arcs as {name input output inverting}, each inverter stage
# ahead of the whole buffer it belongs to
proc chain_arcs {} {
    global stages
    set nodes [chain_nodes]
    set arcs {}
    for {set stage 1} {$stage <= $stages} {incr stage} {
        lassign [lrange $nodes [expr {2 * $stage - 2}] [expr {2 * $stage}]] input middle output
        lappend arcs [list ${stage}a [lindex $input 0] [lindex $middle 0] 1] \
            [list ${stage}b [lindex $middle 0] [lindex $output 0] 1] \
            [list $stage [lindex $input 0] [lindex $output 0] 0]
    }
    return $arcs
}

# Find a node's voltage
proc node_voltage {name} {
    foreach node [chain_nodes] {
        if {[lindex $node 0] eq $name} {
            return [lindex $node 1]
        }
    }
    error "no chain node $name"
}

# Time every arc and the output pulse, and read back both pfet widths
proc buffer_measures {vdd probes} {
    global stages
    set half [number [expr {$vdd / 2.0}]]
    set lines {}
    set result "RESULT wp1=\$first wp2=\$second wdev1=\$&wdev1 wdev2=\$&wdev2"
    foreach node [chain_nodes] {
        lassign $node name voltage extreme
        lappend lines "  meas tran peak$name $extreme $voltage"
        append result " peak$name=\$&peak$name"
    }

    # Take tpLH and tpHL at the output edge, so an inverting arc starts on the opposite input edge
    foreach arc [chain_arcs] {
        lassign $arc name input output inverting
        set input [node_voltage $input]
        set output [node_voltage $output]
        lassign [expr {$inverting ? {fall rise} : {rise fall}}] before_rise before_fall
        lappend lines "  meas tran tplh$name trig $input val=$half $before_rise=1 targ $output val=$half rise=1"
        lappend lines "  meas tran tphl$name trig $input val=$half $before_fall=1 targ $output val=$half fall=1"
        append result " tplh$name=\$&tplh$name tphl$name=\$&tphl$name"
    }
    lappend lines "  meas tran pulse trig v(n$stages) val=$half rise=1 targ v(n$stages) val=$half fall=1"
    foreach probe $probes index {1 2} {
        lappend lines "  let wdev$index = $probe"
    }
    append result " pulse=\$&pulse"
    return [list [join $lines \n] $result]
}

# Write one deck that steps wp1 over FIRSTS and, inside, wp2 over SECONDS
proc write_pair_deck {name corner cell order firsts seconds probes} {
    lassign [buffer_measures [dict get $corner vdd] $probes] measures result
    write_chain $name $corner $cell $order [list [list first wp1 $firsts] [list second wp2 $seconds]] \
        $measures $result
}

# Find the first node the pulse never took past half the supply
proc pair_masked_node {record half} {
    foreach node [chain_nodes] {
        lassign $node name voltage extreme
        set peak [dict get $record peak$name]
        if {$extreme eq "max" ? $peak < $half : $peak > $half} {
            return $name
        }
    }
    return ""
}

# List measures lost to masking, every arc that ends at or past the masked node
proc pair_masked_measures {masked} {
    if {$masked eq ""} {
        return {}
    }
    set order [lmap node [chain_nodes] {lindex $node 0}]
    set position [lsearch -exact $order $masked]
    set names {pulse}
    foreach arc [chain_arcs] {
        lassign $arc name input output
        if {[lsearch -exact $order $output] >= $position} {
            lappend names tplh$name tphl$name
        }
    }
    return $names
}

# Summarize one pair, the worst of the inverter stages and the mean A to X delays
proc summarize_pair {record} {
    global stages
    if {[dict get $record masked] ne ""} {
        return [dict create masked [dict get $record masked]]
    }
    set worst -1.0
    set rise 0.0
    set fall 0.0
    set delays {}
    foreach arc [chain_arcs] {
        set name [lindex $arc 0]
        set tplh [expr {[dict get $record tplh$name] * 1e12}]
        set tphl [expr {[dict get $record tphl$name] * 1e12}]
        dict set delays $name [list $tplh $tphl]
        if {![lindex $arc 3]} {
            set rise [expr {$rise + $tplh}]
            set fall [expr {$fall + $tphl}]
            continue
        }
        set mismatch [expr {100.0 * abs($tplh - $tphl) / (($tplh + $tphl) / 2.0)}]
        if {$mismatch > $worst} {
            set worst $mismatch
            set worst_stage $name
        }
    }
    return [dict create masked "" tplh [expr {$rise / $stages}] tphl [expr {$fall / $stages}] \
        mismatch $worst stage $worst_stage pulse [expr {[dict get $record pulse] * 1e12}] delays $delays]
}

# Name a pair of widths
proc pair {first second} {
    return [list [point $first] [point $second]]
}

# Check one pair, then keep and print its summary under the job's pass
proc check_pair {job record failures} {
    set deck [dict get $job deck]

    # Expect every measure on the line
    set numbers {wp1 wp2 wdev1 wdev2}
    foreach node [chain_nodes] {
        lappend numbers peak[lindex $node 0]
    }
    set keys $numbers
    foreach arc [chain_arcs] {
        lappend keys tplh[lindex $arc 0] tphl[lindex $arc 0]
    }
    lappend keys pulse
    foreach key $keys {
        if {![dict exists $record $key]} {
            error "$deck: no $key in the result line"
        }
    }

    # Check the widths and the peaks
    foreach key $numbers {
        if {![ngspice::is_number [dict get $record $key]]} {
            error "$deck: cannot parse $key='[dict get $record $key]'"
        }
    }

    # Accept an empty measure only past a node the pulse never crossed
    set masked [pair_masked_node $record [dict get $job half]]
    set point [pair [dict get $record wp1] [dict get $record wp2]]
    allow_only $deck $record $failures [pair_masked_measures $masked] $point
    dict set record masked $masked

    # Check the pair and the widths the simulator used
    set pass [dict get $job pass]
    if {![dict exists $job widths $point]} {
        error "$deck: unexpected pair $point"
    }
    if {[dict exists $::results $pass $point]} {
        error "$deck: pair $point reported twice"
    }
    foreach key {wdev1 wdev2} expected [dict get $job widths $point] {
        if {abs([dict get $record $key] * 1e6 - $expected) > 1e-4 * $expected} {
            error "$deck: $key is [dict get $record $key] m, expected $expected um"
        }
    }

    # Keep and print the summary
    set summary [summarize_pair $record]
    dict set ::results $pass $point $summary
    if {[dict get $summary masked] ne ""} {
        puts [format "  %-14s %6.3f %6.3f  pulse masked at %s" $pass {*}$point [dict get $summary masked]]
    } else {
        puts [format "  %-14s %6.3f %6.3f  A-X rise %6.2f ps  fall %6.2f ps  worst %5.2f %% (stage %s)  pulse %6.1f ps" \
            $pass {*}$point [dict get $summary tplh] [dict get $summary tphl] \
            [dict get $summary mismatch] [dict get $summary stage] [dict get $summary pulse]]
    }
    return $record
}

# Split a list into at most COUNT runs of nearly equal length
proc chunks {values count} {
    set size [expr {max(1, int(ceil([llength $values] / double($count))))}]
    set runs {}
    for {set start 0} {$start < [llength $values]} {incr start $size} {
        lappend runs [lrange $values $start [expr {$start + $size - 1}]]
    }
    return $runs
}

# Write the decks of one pass, split along wp1, and return their jobs.
# THEN runs once the last deck of the typical corner is done.
proc pair_jobs {pass firsts seconds {then ""}} {
    global corners cell ports probes typical jobs pending
    set list {}
    foreach corner $corners {
        set name [dict get $corner name]
        set runs [chunks $firsts $jobs]
        set index 0
        foreach run $runs {
            incr index
            set deck ${name}_${pass}_$index
            write_pair_deck $deck $corner $cell $ports $run $seconds $probes
            set widths {}
            foreach first $run {
                foreach second $seconds {
                    dict set widths [pair $first $second] [pair $first $second]
                }
            }
            set job [sweep_job $deck $widths [expr {[dict get $corner vdd] / 2.0}] check_pair]
            dict set job pass ${name}_$pass
            if {$name eq $typical && $then ne ""} {
                dict set pending ${name}_$pass [llength $runs]
                dict set job then [list count_down ${name}_$pass $then]
            }
            lappend list $job
        }
    }
    return $list
}

# Run SCRIPT when the last deck of PASS is done
proc count_down {pass script} {
    global pending
    dict incr pending $pass -1
    if {[dict get $pending $pass] == 0} {
        uplevel #0 $script
    }
}

# List every pair of two width lists
proc pairs {firsts seconds} {
    set list {}
    foreach first $firsts {
        foreach second $seconds {
            lappend list [pair $first $second]
        }
    }
    return $list
}

# List the widths of a pass around CENTRE, or over the whole sweep without one
proc pass_run {pass {centre ""}} {
    global sweep_first sweep_last passes
    set step [dict get $passes $pass step]
    if {$centre eq ""} {
        return [grid $sweep_first $sweep_last $step]
    }
    set span [dict get $passes $pass span]
    return [grid [expr {max($sweep_first, $centre - $span)}] [expr {min($sweep_last, $centre + $span)}] $step]
}

# Write the decks of pass number INDEX, around the best typical pair of the pass before
proc numbered_pass {index} {
    global passes typical grids
    set pass [lindex [dict keys $passes] $index]
    if {$index == 0} {
        set firsts [pass_run $pass]
        set seconds $firsts
    } else {
        set before [lindex [dict keys $passes] [expr {$index - 1}]]
        lassign [least_mismatch ${typical}_$before [pairs {*}[dict get $grids $before]]] best least
        lassign $best first second
        puts "sweep: best $before pair Wp1 $first um, Wp2 $second um, worst [format %.2f $least] % at $typical"
        set firsts [pass_run $pass $first]
        set seconds [pass_run $pass $second]
    }
    dict set grids $pass [list $firsts $seconds]
    puts "sweep: $pass pass, Wp1 [lindex $firsts 0] to [lindex $firsts end] um,\
Wp2 [lindex $seconds 0] to [lindex $seconds end] um, in [dict get $passes $pass step] um steps"
    set then [expr {$index + 1 < [dict size $passes] ? [list queue_pass [expr {$index + 1}]] : ""}]
    return [pair_jobs $pass $firsts $seconds $then]
}

# Queue pass number INDEX while the run goes on
proc queue_pass {index} {
    foreach job [numbered_pass $index] {
        ngspice::add $job
    }
}

# Read and check an extracted buffer, whose stages are told apart by the gate net
proc read_buffer {path} {
    global cell_name internal pfet nfet
    set cell [read_netlist $path]
    foreach type {pfet nfet} model [list $pfet $nfet] {
        foreach gate [list a $internal] stage {1 2} {
            set devices {}
            foreach device [dict get $cell devices $type] {
                if {[lindex $device 3] eq $gate} {
                    lappend devices $device
                }
            }
            if {![llength $devices]} {
                fail "$path: no $model with its gate on [expr {$gate eq "a" ? "A" : $gate}] in $cell_name"
            }
            dict set cell stages $type $stage $devices
        }
    }
    return $cell
}

# Add up the widths of a device list
proc total_width {devices} {
    set total 0.0
    foreach device $devices {
        set total [expr {$total + [lindex $device 2]}]
    }
    return $total
}

# Name the columns of one corner, or fill them from a summary
proc pair_columns {name {summary ""}} {
    global stages
    if {$summary eq ""} {
        return [list "A-X rise $name (ps)" "A-X fall $name (ps)" "worst stage $name" "mismatch $name (%)" \
            "n$stages pulse $name (ps)"]
    }
    if {[dict get $summary masked] ne ""} {
        return [list n/a n/a n/a "masked at [dict get $summary masked]" n/a]
    }
    return [list [format %.2f [dict get $summary tplh]] [format %.2f [dict get $summary tphl]] \
        [dict get $summary stage] [format %.2f [dict get $summary mismatch]] [format %.1f [dict get $summary pulse]]]
}

# Write the worst-stage mismatch of one pass and corner as a Wp1 by Wp2 grid
proc mismatch_grid {pass firsts seconds chosen} {
    set header [list "Wp1 \\ Wp2 (um)"]
    foreach second $seconds {
        lappend header [format %.3f $second]
    }
    set lines [list "| [join $header { | }] |" "|[string repeat ---:| [llength $header]]"]
    foreach first $firsts {
        set cells [list [format %.3f $first]]
        foreach second $seconds {
            set point [pair $first $second]
            set summary [dict get $::results $pass $point]
            if {[dict get $summary masked] ne ""} {
                set cell "m [dict get $summary masked]"
            } else {
                set cell [format %.2f [dict get $summary mismatch]]
            }
            if {$point eq $chosen} {
                set cell "**$cell**"
            }
            lappend cells $cell
        }
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

# Tabulate every pair of a pass
proc pair_table {pass points chosen} {
    global corners nfet_widths
    set rows {}
    foreach point $points {
        lassign $point first second
        set label [format %.3f $first]
        if {$point eq $chosen} {
            set label "**$label**"
        }
        set row [dict create label $label columns [list [format %.3f $second] \
            [format %.3f [expr {$first / [lindex $nfet_widths 0]}]] [format %.3f [expr {$second / [lindex $nfet_widths 1]}]]]]
        foreach corner $corners {
            set name [dict get $corner name]
            dict set row $name [dict get $::results ${name}_$pass $point]
        }
        dict set rows $point $row
    }
    return [table $rows "Wp1 (um)" {"Wp2 (um)" "P/N 1" "P/N 2"} pair_columns]
}

# Run one pair at every corner and tabulate it. The widths in POINT set
# wp1 and wp2, and EXPECTED are the widths the probed pfets must have.
proc run_pair {cell order point expected probes label} {
    global corners run_dir jobs results
    set list {}
    foreach corner $corners {
        set name [dict get $corner name]
        write_pair_deck ${name}_$label $corner $cell $order [lindex $point 0] [lindex $point 1] $probes
        set job [sweep_job ${name}_$label [dict create $point $expected] [expr {[dict get $corner vdd] / 2.0}] check_pair]
        dict set job pass ${name}_$label
        lappend list $job
    }
    ngspice::run $run_dir $list $jobs

    set row [dict create label [format %.3f [lindex $point 0]] columns [list [format %.3f [lindex $point 1]]]]
    foreach corner $corners {
        set name [dict get $corner name]
        dict set row $name [dict get $results ${name}_$label $point]
    }
    return [table [dict create $point $row] "Wp1 (um)" {"Wp2 (um)"} pair_columns]
}

# Name the schematic probes, the first pfet of each stage
proc schematic_probes {} {
    global pfet fingers
    return [list "@m.xstage1.xmp1.m$pfet\[w\]" "@m.xstage1.xmp[expr {[lindex $fingers 0] + 1}].m$pfet\[w\]"]
}

# Stop here when a test sources the procs
if {!([info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]])} {
    return
}

# Work from the project root
set caller [pwd]
cd $root

# Read the options
set options [read_options $argv {-cell "" -netlist "" -pair "" -run "" -out "" -jobs "" -pulse ""} \
    "usage: tclsh sizing/buffer.tcl -cell NAME ?-netlist FILE | -pair WP1,WP2? ?-run NAME? ?-out FILE? ?-jobs N? ?-pulse PS?"]
use_design [dict get $options -cell]
set netlist [absolute [dict get $options -netlist]]
set pair {}
foreach width [split [dict get $options -pair] ,] {
    if {![ngspice::is_number $width] || $width <= 0 || $width > $sweep_last} {
        fail "bad pfet width '$width', expected up to $sweep_last um"
    }
    lappend pair [point $width]
}
if {[llength $pair] ni {0 2} || ([llength $pair] && $netlist ne "")} {
    fail "-pair takes two widths and no -netlist"
}
set out [absolute [dict get $options -out]]
setup $options

# Prepare the run folder
set run [dict get $options -run]
if {$run eq ""} {
    set run [expr {$netlist ne "" ? [file rootname [file tail $netlist]] : $pair ne "" ? "${cell_name}_pair" : $cell_name}]
}
open_run $run
set report {}
set pending {}

if {$netlist eq "" && $pair eq ""} {
    set cell [file join $run_dir $cell_name.spice]
    write_buffer $cell
    set probes [schematic_probes]

    # Sweep coarse, then refine pass by pass
    set grids {}
    if {[catch {ngspice::run $run_dir [numbered_pass 0] $jobs} message]} {
        fail $message
    }

    # Pick the least worst-stage mismatch of the last pass at the typical corner
    set last [lindex [dict keys $passes] end]
    if {[catch {least_mismatch ${typical}_$last [pairs {*}[dict get $grids $last]]} best]} {
        fail $best
    }
    lassign $best chosen least
    foreach width $chosen widths [dict get $grids $last] {
        if {$width == [lindex $widths 0] || $width == [lindex $widths end]} {
            puts "sweep: warning, the best pair sits on the edge of the $last pass"
        }
    }

    # Tabulate every pass
    dict for {pass widths} $grids {
        lassign $widths firsts seconds
        foreach corner $corners {
            set name [dict get $corner name]
            lappend report "### [string totitle $pass] sweep, worst-stage mismatch at $name (%)$pulse_note" "" \
                [mismatch_grid ${name}_$pass $firsts $seconds $chosen] ""
        }
        lappend report "### [string totitle $pass] sweep$pulse_note" "" [pair_table $pass [pairs $firsts $seconds] $chosen] ""
    }
    lassign $chosen first second
    set summary [dict get $results ${typical}_$last $chosen]
    lappend report "Chosen $cell_name: Wp1 $first um, Wp2 $second um per finger\
(P/N [format %.3f [expr {$first / [lindex $nfet_widths 0]}]] and [format %.3f [expr {$second / [lindex $nfet_widths 1]}]]),\
worst-stage mismatch [format %.2f $least] % (stage [dict get $summary stage]) at $typical."
} elseif {$netlist ne ""} {
    set cell [read_buffer $netlist]
    set drawn {}
    set probes {}
    set expected {}
    foreach stage {1 2} {
        set devices [dict get $cell stages pfet $stage]
        set mean [expr {[total_width $devices] / [llength $devices]}]
        lappend drawn [point $mean]
        lappend probes "@m.xstage1.[string tolower [lindex $devices 0 1]].m$pfet\[w\]"
        lappend expected [lindex $devices 0 2]
        puts "sweep: stage $stage has [llength $devices] pfets, mean Wp [format %.3f $mean] um,\
P/N [format %.3f [expr {[total_width $devices] / [total_width [dict get $cell stages nfet $stage]]}]]"
    }

    # Run the drawn buffer at every corner
    set copy [file join $run_dir $cell_name.spice]
    file copy -force $netlist $copy
    if {[catch {run_pair $copy [dict get $cell order] $drawn $expected $probes drawn} table]} {
        fail $table
    }
    lappend report "### Extracted netlist [file tail $netlist]$pulse_note, mean Wp per stage" "" $table
} else {
    set cell [file join $run_dir $cell_name.spice]
    write_buffer $cell
    if {[catch {run_pair $cell $ports $pair $pair [schematic_probes] pair} table]} {
        fail $table
    }
    lappend report "### Schematic $cell_name$pulse_note" "" $table
}

# Report the tables
write_report $report $out
