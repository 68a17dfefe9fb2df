# Buffer sizing sweep tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing buffer.tcl]
read_spec
use_design zr_buf_8
set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set scratch [makeDirectory buffer_scratch]

# Raise an error where the sweep would exit
proc fail {message} {
    return -code error "sweep: $message"
}

# Name a case netlist
proc case {name} {
    return [file join $::root tests cases sizing $name.spice]
}

# Find one device line of a cell file by name
proc device {path name} {
    foreach line [split [viewFile $path] \n] {
        if {[lindex $line 0] eq $name} {
            return [lrange $line 1 end]
        }
    }
    error "no $name in $path"
}

# Build an unmasked tt record at Wp1 1.8 um, Wp2 1.8 um, in seconds and volts
proc good_record {} {
    set record [dict create wp1 1.8 wp2 1.8 wdev1 1.8E-06 wdev2 1.8E-06]
    foreach node [chain_nodes] {
        lassign $node name voltage extreme
        dict set record peak$name [expr {$extreme eq "max" ? 1.81 : -0.02}]
    }
    foreach arc [chain_arcs] {
        lassign $arc name input output inverting
        dict set record tplh$name [expr {$inverting ? ([string match *a $name] ? 5.37e-11 : 3.62e-11) : 9.03e-11}]
        dict set record tphl$name [expr {$inverting ? ([string match *a $name] ? 5.41e-11 : 3.73e-11) : 9.10e-11}]
    }
    dict set record pulse 2.05e-10
    return $record
}

# Write a record as ngspice echoes it
proc result_line {record} {
    set line RESULT
    dict for {key value} $record {
        append line " $key=$value"
    }
    return $line
}

# Read a line as the runner does for a tt deck of the coarse pass
proc parse {line {failures {}} {half 0.9}} {
    set ::results {}
    set job [sweep_job tt_coarse_1 {{1.8 1.8} {1.8 1.8}} $half check_pair]
    dict set job pass tt_coarse
    check_pair $job [ngspice::parse_line tt_coarse_1.spice $line] $failures
}

# Build a record from inverter stage delays in ps, given as stage {tplh tphl} pairs
proc delay_record {delays} {
    set record [dict create masked "" pulse 2e-10]
    foreach arc [chain_arcs] {
        set name [lindex $arc 0]
        set pair [expr {[dict exists $delays $name] ? [dict get $delays $name] : {50 50}}]
        dict set record tplh$name [expr {[lindex $pair 0] * 1e-12}]
        dict set record tphl$name [expr {[lindex $pair 1] * 1e-12}]
    }
    return $record
}

# Time the first crossing of LEVEL in DIRECTION, interpolated between samples
proc edge {times values level direction} {
    set sign [expr {$direction eq "rise" ? 1.0 : -1.0}]
    foreach time $times value $values {
        if {[info exists previous] && $sign * ($previous - $level) < 0 && $sign * ($value - $level) >= 0} {
            return [expr {$start + ($level - $previous) / ($value - $previous) * ($time - $start)}]
        }
        set previous $value
        set start $time
    }
    error "no $direction crossing of $level V"
}

# geometry
test buffer-1.1 {the schematic has one device a finger, stage 1 first} -setup {
    set cell [file join $scratch zr_buf_8.spice]
} -body {
    write_buffer $cell
    list [lrange [device $cell XMn2] 0 3] [lrange [device $cell XMn3] 0 3] \
        [lrange [device $cell XMp10] 0 3] [llength [regexp -all -inline -line {^XM} [viewFile $cell]]]
} -result {{mid A VGND VNB} {X mid VGND VNB} {X mid VPWR VPB} 20}

test buffer-1.2 {the shared source at the stage boundary goes half to each side, wp symbols} -body {
    list [lrange [device $cell XMp2] 5 end] [lrange [device $cell XMp3] 5 end]
} -result {{w={wp1} l=0.15 ad={0.14*wp1} as={0.17*wp1} pd={0.28+wp1} ps={0.34+wp1}}\
{w={wp2} l=0.15 ad={0.14*wp2} as={0.17*wp2} pd={0.28+wp2} ps={0.34+wp2}}}

test buffer-1.3 {the shared source at the stage boundary, pfets of unequal widths} -body {
    set lines [finger_lines p $pfet VPWR VPB [buffer_fingers {1.5 1.8}]]
    list [lrange [lindex $lines 1] 6 end] [lrange [lindex $lines 2] 6 end]
} -result {{w=1.5 l=0.15 ad=0.21 as=0.255 pd=1.78 ps=1.84} {w=1.8 l=0.15 ad=0.252 as=0.306 pd=2.08 ps=2.14}}

test buffer-1.4 {the shared source of zr_clkbuf_16 takes each stage's own nfet width} -body {
    use_design zr_clkbuf_16
    set lines [finger_lines n $nfet VGND VNB [buffer_fingers $nfet_widths]]
    list [llength $lines] [lrange [lindex $lines 3] 0 2] [lrange [lindex $lines 3] 6 end] \
        [lrange [lindex $lines 4] 0 2] [lrange [lindex $lines 4] 6 end]
} -cleanup {
    use_design zr_buf_8
} -result {18 {XMn4 mid A} {w=0.65 l=0.15 ad=0.091 as=0.1105 pd=0.93 ps=0.99}\
{XMn5 X mid} {w=0.745 l=0.15 ad=0.1043 as=0.12665 pd=1.025 ps=1.085}}

test buffer-1.5 {the end sources belong to one finger each} -body {
    set lines [finger_lines n $nfet VGND VNB [buffer_fingers $nfet_widths]]
    list [lrange [lindex $lines 0] 6 end] [lrange [lindex $lines end] 6 end]
} -result {{w=0.65 l=0.15 ad=0.091 as=0.17225 pd=0.93 ps=1.83} {w=0.65 l=0.15 ad=0.091 as=0.17225 pd=0.93 ps=1.83}}

test buffer-1.6 {an unknown buffer is refused} -body {
    use_design zr_buf_4
} -returnCodes error -result {sweep: unknown buffer 'zr_buf_4', expected one of zr_buf_8, zr_clkbuf_16}

# result reader
test buffer-2.1 {a clean line parses unmasked} -body {
    set record [parse [result_line [good_record]]]
    set summary [dict get $::results tt_coarse {1.8 1.8}]
    list [dict get $record masked] [dict get $summary stage] [format %.3f [dict get $summary mismatch]] \
        [format %.2f [dict get $summary tplh]] [format %.2f [dict get $summary tphl]]
} -result {{} 1b 2.993 90.30 91.00}

test buffer-2.2 {a garbled line fails with the deck name} -body {
    parse [string map {tphl2b= {tphl2b }} [result_line [good_record]]]
} -returnCodes error -match glob -result {tt_coarse_1.spice: *tphl2b*}

test buffer-2.3 {a missing measure fails with the deck name} -body {
    parse [result_line [dict remove [good_record] tplh3a]]
} -returnCodes error -result {tt_coarse_1.spice: no tplh3a in the result line}

test buffer-2.4 {a missing internal peak fails} -body {
    parse [result_line [dict remove [good_record] peakmid2]]
} -returnCodes error -result {tt_coarse_1.spice: no peakmid2 in the result line}

test buffer-2.5 {a failed measure with every node switching fails} -body {
    set record [good_record]
    dict set record tphl2b ""
    parse [result_line $record] {tphl2b}
} -returnCodes error -result {tt_coarse_1.spice: measure tphl2b failed at 1.8 1.8}

test buffer-2.6 {an empty delay without a failure message fails} -body {
    set record [good_record]
    dict set record tplh4 ""
    parse [result_line $record]
} -returnCodes error -result {tt_coarse_1.spice: cannot parse tplh4=''}

test buffer-2.7 {numbers it cannot parse fail} -body {
    set messages {}
    foreach {key value} {wdev2 1.8E-06x peakmid3 nan tplh1a 5e-11.1} {
        set record [good_record]
        dict set record $key $value
        catch {parse [result_line $record]} message
        lappend messages $message
    }
    join $messages \n
} -result [join {
    {tt_coarse_1.spice: cannot parse wdev2='1.8E-06x'}
    {tt_coarse_1.spice: cannot parse peakmid3='nan'}
    {tt_coarse_1.spice: cannot parse tplh1a='5e-11.1'}
} \n]

test buffer-2.8 {a stage 2 pfet width other than the swept one fails} -body {
    set record [good_record]
    dict set record wdev2 1.85E-06
    parse [result_line $record]
} -returnCodes error -result {tt_coarse_1.spice: wdev2 is 1.85E-06 m, expected 1.8 um}

test buffer-2.9 {a pair outside the pass fails} -body {
    set record [good_record]
    dict set record wp2 1.9
    parse [result_line $record]
} -returnCodes error -result {tt_coarse_1.spice: unexpected pair 1.8 1.9}

test buffer-2.10 {measures lost past a masked internal node are accepted} -body {
    set record [good_record]
    dict set record peakmid3 1.2
    set lost [pair_masked_measures mid3]
    foreach name $lost {
        dict set record $name ""
    }
    set record [parse [result_line $record] $lost]
    list [dict get $record masked] $lost [dict get $::results tt_coarse {1.8 1.8}]
} -result {mid3 {pulse tplh3a tphl3a tplh3b tphl3b tplh3 tphl3 tplh4a tphl4a tplh4b tphl4b tplh4 tphl4} {masked mid3}}

test buffer-2.11 {a failed measure ahead of the masked node fails} -body {
    set record [good_record]
    dict set record peakn3 0.5
    dict set record tplh2a ""
    parse [result_line $record] {tplh2a pulse}
} -returnCodes error -result {tt_coarse_1.spice: measure tplh2a failed at 1.8 1.8}

# masked node
test buffer-3.1 {a falling internal node 1 uV short of half the supply is masked} -body {
    set record [good_record]
    dict set record peakmid2 0.900001
    pair_masked_node $record 0.9
} -result mid2

test buffer-3.2 {a falling internal node 1 uV past half the supply is not} -body {
    set record [good_record]
    dict set record peakmid2 0.899999
    pair_masked_node $record 0.9
} -result {}

test buffer-3.3 {a rising output node 1 uV short of half the supply is masked} -body {
    set record [good_record]
    dict set record peakn2 0.899999
    pair_masked_node $record 0.9
} -result n2

test buffer-3.4 {the first masked node along the chain wins, n1 ahead of mid3} -body {
    set record [good_record]
    dict set record peakmid3 1.0
    dict set record peakn1 0.5
    pair_masked_node $record 0.9
} -result n1

# worst stage
test buffer-4.1 {stage 1a worse than stage 4b is the worst} -body {
    set summary [summarize_pair [delay_record {1a {60 40} 4b {40 56}}]]
    list [dict get $summary stage] [format %.3f [dict get $summary mismatch]]
} -result {1a 40.000}

test buffer-4.2 {stage 4b worse than stage 1a is the worst} -body {
    set summary [summarize_pair [delay_record {1a {40 56} 4b {60 40}}]]
    list [dict get $summary stage] [format %.3f [dict get $summary mismatch]]
} -result {4b 40.000}

test buffer-4.3 {the whole-buffer delays give the A to X figures, never the worst stage} -body {
    set summary [summarize_pair [delay_record {1a {50 52} 1 {100 60} 2 {90 70}}]]
    list [dict get $summary stage] [format %.3f [dict get $summary mismatch]] \
        [dict get $summary tplh] [dict get $summary tphl]
} -result {1a 3.922 72.5 57.5}

# best pair
test buffer-5.1 {the lower mismatch wins when it comes first} -body {
    set ::results {tt_fine {{1.8 1.9} {masked "" mismatch 2.10} {1.9 1.8} {masked "" mismatch 2.50}}}
    least_mismatch tt_fine {{1.8 1.9} {1.9 1.8}}
} -result {{1.8 1.9} 2.10}

test buffer-5.2 {the lower mismatch wins when it comes last} -body {
    set ::results {tt_fine {{1.8 1.9} {masked "" mismatch 2.50} {1.9 1.8} {masked "" mismatch 2.10}}}
    least_mismatch tt_fine {{1.8 1.9} {1.9 1.8}}
} -result {{1.9 1.8} 2.10}

test buffer-5.3 {a masked pair is skipped} -body {
    set ::results {tt_fine {{1.8 1.9} {masked mid2} {1.9 1.8} {masked "" mismatch 2.50}}}
    least_mismatch tt_fine {{1.8 1.9} {1.9 1.8}}
} -result {{1.9 1.8} 2.50}

test buffer-5.4 {the next pass is centred on the best pair and clipped to the sweep} -body {
    list [pass_run fine 1.8] [pass_run medium 2.25] [llength [pass_run coarse]]
} -result {{1.785 1.79 1.795 1.8 1.805 1.81 1.815} {2.15 2.2 2.25 2.3} 6}

# netlist reader
test buffer-6.1 {the extracted buffer reads, stages told apart by the gate net} -body {
    set cell [read_buffer [case buf_8]]
    list [dict get $cell order] [llength [dict get $cell stages pfet 1]] [llength [dict get $cell stages pfet 2]] \
        [llength [dict get $cell stages nfet 1]] [llength [dict get $cell stages nfet 2]] \
        [format %.3f [total_width [dict get $cell stages pfet 2]]]
} -result {{A VGND VNB VPB VPWR X} 2 8 2 8 14.400}

test buffer-6.2 {no .subckt zr_buf_8 fails} -body {
    read_buffer [case buf_8_no_subckt]
} -returnCodes error -match glob -result {sweep: */buf_8_no_subckt.spice: no .subckt zr_buf_8 header}

test buffer-6.3 {a missing port fails} -body {
    read_buffer [case buf_8_no_port]
} -returnCodes error -match glob -result {sweep: */buf_8_no_port.spice: zr_buf_8 ports are 'A VGND VNB VPB VPWR Y', expected*}

test buffer-6.4 {no nfet line fails} -body {
    read_buffer [case buf_8_no_nfet]
} -returnCodes error -match glob -result {sweep: */buf_8_no_nfet.spice: no sky130_fd_pr__nfet_01v8 device in zr_buf_8}

test buffer-6.5 {an internal net under another name fails} -body {
    read_buffer [case buf_8_no_mid]
} -returnCodes error -match glob -result {sweep: */buf_8_no_mid.spice: no sky130_fd_pr__pfet_01v8 with its gate on mid in zr_buf_8}

test buffer-6.6 {a missing file fails} -body {
    read_buffer [case missing]
} -returnCodes error -match glob -result {sweep: cannot read netlist */missing.spice}

# second simulation
test buffer-7.1 {chain buffer 1 agrees with a single-buffer deck at tt} -body {
    set corner [spec::corner tt]
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]

    # Run the chain at an unbalanced pair, so that a swapped edge moves a delay by far more than the bound
    set point {1.3 2.3}
    puts "buffer: chain deck at tt, Wp1 [lindex $point 0] um, Wp2 [lindex $point 1] um"
    set ::run_dir [ngspice::prepare [file join $scratch chain]]
    set ::corners [list $corner]
    set ::jobs 1
    set ::results {}
    set cell [file join $::run_dir zr_buf_8.spice]
    write_buffer $cell
    run_pair $cell $ports $point $point [schematic_probes] test
    set chain [dict get $::results tt_test $point delays]

    # Drive one buffer from a driver, each node loaded as in the chain, and write its waveforms
    puts "buffer: single-buffer deck at tt"
    set folder [ngspice::prepare [file join $scratch single]]
    file copy -force $cell [file join $folder zr_buf_8.spice]
    set lines [list "zr_buf_8 alone at a fanout of four" \
        ".lib \"$models\" [dict get $corner process]" \
        ".include \"zr_buf_8.spice\"" \
        ".param wp1=[lindex $point 0] wp2=[lindex $point 1]" \
        ".temp [dict get $corner temp]" \
        "Vpwr vpwr 0 $vdd" \
        "Vin in 0 PULSE(0 $vdd 100p 20p 20p 180p 100n)" \
        "Xdriver in 0 0 vpwr vpwr a zr_buf_8" \
        "Xone a 0 0 vpwr vpwr y zr_buf_8" \
        "Xnext y 0 0 vpwr vpwr z zr_buf_8"]
    foreach index {1 2 3} {
        lappend lines "Xa$index a 0 0 vpwr vpwr a$index zr_buf_8" "Xy$index y 0 0 vpwr vpwr y$index zr_buf_8"
    }
    foreach index {1 2 3 4} {
        lappend lines "Xz$index z 0 0 vpwr vpwr z$index zr_buf_8"
    }
    lappend lines .control "set wr_singlescale" "tran 1p 900p 0 1p" "wrdata single.txt v(a) v(xone.mid) v(y)" .endc .end
    makeFile [join $lines \n] single.spice $folder
    ngspice::run $folder {{deck single.spice}} 1

    # Time both stages and the whole buffer at half the supply
    set columns {time a mid y}
    foreach line [split [viewFile single.txt $folder] \n] {
        if {[llength $line] == 4} {
            foreach column $columns value $line {
                lappend wave($column) $value
            }
        }
    }
    foreach net {a mid y} {
        foreach direction {rise fall} {
            set at($net,$direction) [edge $wave(time) $wave($net) $half $direction]
        }
    }
    set single [dict create \
        1a [list [expr {$at(mid,rise) - $at(a,fall)}] [expr {$at(mid,fall) - $at(a,rise)}]] \
        1b [list [expr {$at(y,rise) - $at(mid,fall)}] [expr {$at(y,fall) - $at(mid,rise)}]] \
        1 [list [expr {$at(y,rise) - $at(a,rise)}] [expr {$at(y,fall) - $at(a,fall)}]]]

    # Compare within 0.5 ps, and show that each swap would move a delay by more than 1 ps
    set verdicts {}
    foreach arc {1a 1b 1} {
        lassign [dict get $chain $arc] chain_tplh chain_tphl
        lassign [lmap value [dict get $single $arc] {expr {$value * 1e12}}] single_tplh single_tphl
        puts [format "buffer: %-2s tpLH %6.2f ps, tpHL %6.2f ps in the chain, %6.2f ps, %6.2f ps alone" \
            $arc $chain_tplh $chain_tphl $single_tplh $single_tphl]
        lappend verdicts [expr {abs($chain_tplh - $single_tplh) < 0.5 && abs($chain_tphl - $single_tphl) < 0.5 \
            && abs($single_tplh - $single_tphl) > 1.0}]
    }
    set verdicts
} -cleanup {
    read_spec
} -result {1 1 1}

cleanupTests
