# Sizing sweep tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing sweep.tcl]
read_spec
set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set scratch [makeDirectory sizing_scratch]

# Raise an error where the sweep would exit
proc fail {message} {
    return -code error "sweep: $message"
}

# Name a case netlist
proc case {name} {
    return [file join $::root tests cases sizing $name.spice]
}

# Build a result record of an unmasked tt point, in seconds and volts
proc good_record {} {
    set record [dict create sweep 1 wdev 1.835E-06 \
        peak0 -0.0401918 peak1 1.80846 peak2 0.0252351 peak3 1.77003 peak4 0.046092]
    for {set stage 1} {$stage <= 4} {incr stage} {
        dict set record tplh$stage 7.959258E-11
        dict set record tphl$stage 7.770151E-11
    }
    dict set record pulse 1.877E-10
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

# Read a line as the runner does for the tt deck at Wp 1.835 um
proc parse {line {failures {}} {half 0.9}} {
    set ::results {}
    set record [ngspice::parse_line tt_k1.spice $line]
    check_point [sweep_job tt_k1 {1 1.835} $half] $record $failures
}

# Build a record from per-stage delays in ps
proc delay_record {pairs} {
    set record [dict create masked "" pulse 1.9e-10]
    set stage 0
    foreach {tplh tphl} $pairs {
        incr stage
        dict set record tplh$stage [expr {$tplh * 1e-12}]
        dict set record tphl$stage [expr {$tphl * 1e-12}]
    }
    return $record
}

# Build the peaks from n0 to n4 in the given key order
proc peaks {values {order {0 1 2 3 4}}} {
    set record {}
    foreach node $order {
        dict set record peak$node [lindex $values $node]
    }
    return $record
}

# Find the first crossing of LEVEL in DIRECTION, interpolated between samples
proc crossing {times values level direction} {
    for {set index 1} {$index < [llength $values]} {incr index} {
        set before [lindex $values [expr {$index - 1}]]
        set after [lindex $values $index]
        if {$direction eq "rise" ? $before < $level && $after >= $level : $before > $level && $after <= $level} {
            set start [lindex $times [expr {$index - 1}]]
            set end [lindex $times $index]
            return [expr {$start + ($level - $before) / ($after - $before) * ($end - $start)}]
        }
    }
    error "no $direction crossing of $level V"
}

# result parser
test sizing-1.1 {a clean line parses unmasked} -body {
    set record [parse [result_line [good_record]]]
    list [dict get $record masked] [dict get $record tplh1] [dict get $record sweep]
} -result {{} 7.959258E-11 1}

test sizing-1.2 {a garbled line fails with the deck name} -body {
    parse [string map {peak2= {peak2 }} [result_line [good_record]]]
} -returnCodes error -match glob -result {tt_k1.spice: *peak2*}

test sizing-1.3 {a line cut short after stage 2 fails with the deck name} -body {
    set line [result_line [good_record]]
    parse [string range $line 0 [expr {[string first " tplh3=" $line] - 1}]]
} -returnCodes error -match glob -result {tt_k1.spice: *tplh3*}

test sizing-1.4 {a failed measure with every node switching fails} -body {
    set record [good_record]
    dict set record tplh2 ""
    parse [result_line $record] {tplh2}
} -returnCodes error -result {tt_k1.spice: measure tplh2 failed at 1}

test sizing-1.5 {a failed measure ahead of the masked node fails} -body {
    set record [good_record]
    dict set record peak3 0.5
    foreach name {tplh1 tplh3 tphl3 tplh4 tphl4 pulse} {
        dict set record $name ""
    }
    parse [result_line $record] {tplh1 tplh3 tphl3 tplh4 tphl4 pulse}
} -returnCodes error -result {tt_k1.spice: measure tplh1 failed at 1}

test sizing-1.6 {measures lost past a masked node are accepted} -body {
    set line {RESULT sweep=1.0 wdev=1.835E-06 peak0=0.0206383 peak1=1.211 peak2=1.01293 peak3=0.0136505 peak4=1.59951 tplh1=1.11975E-10 tphl1=8.27369E-11 tplh2= tphl2= tplh3= tphl3= tplh4= tphl4= pulse=}
    set record [parse $line {tplh2 tphl2 tplh3 tphl3 tplh4 tphl4 pulse} 0.8]
    list [dict get $record masked] [summarize $record]
} -result {2 {masked 2}}

test sizing-1.7 {an empty delay without a failure message fails} -body {
    set record [good_record]
    dict set record tphl4 ""
    parse [result_line $record]
} -returnCodes error -result {tt_k1.spice: cannot parse tphl4=''}

test sizing-1.8 {numbers it cannot parse fail} -body {
    set messages {}
    foreach {key value} {wdev 1.835E-06x tplh3 7.9e-11.2 tphl1 nan peak2 inf} {
        set record [good_record]
        dict set record $key $value
        catch {parse [result_line $record]} message
        lappend messages $message
    }
    join $messages \n
} -result [join {
    {tt_k1.spice: cannot parse wdev='1.835E-06x'}
    {tt_k1.spice: cannot parse tplh3='7.9e-11.2'}
    {tt_k1.spice: cannot parse tphl1='nan'}
    {tt_k1.spice: cannot parse peak2='inf'}
} \n]

test sizing-1.9 {a pfet width other than the swept one fails} -body {
    set record [good_record]
    dict set record wdev 1.9E-06
    parse [result_line $record]
} -returnCodes error -result {tt_k1.spice: pfet width is 1.9E-06 m, expected 1.835 um}

test sizing-1.10 {a point outside the sweep fails} -body {
    set record [good_record]
    dict set record sweep 1.05
    parse [result_line $record]
} -returnCodes error -result {tt_k1.spice: unexpected sweep point 1.05}

test sizing-1.11 {a point reported twice fails} -body {
    set line [result_line [good_record]]
    parse $line
    check_point [sweep_job tt_k1 {1 1.835} 0.9] [ngspice::parse_line tt_k1.spice $line] {}
} -returnCodes error -result {tt_k1.spice: sweep point 1 reported twice}

test sizing-1.12 {a deck that reports fewer points than it sweeps fails} -setup {
    set folder [makeDirectory points $scratch]
    ngspice::prepare $folder
    set line [result_line [good_record]]
    makeFile [join [list "sweep points" "R1 a 0 1k" "I1 0 a 1m" .control op "echo \"$line\"" .endc .end] \n] \
        tt_k1.spice $folder
} -body {
    set ::results {}
    ngspice::run $folder [list [sweep_job tt_k1 {1 1.835 1.05 1.927} 0.9]] 1
} -returnCodes error -result {ngspice: tt_k1.spice: 1 of 2 results reported}

# stage summary
test sizing-2.1 {mismatch is the difference over the mean} -body {
    set summary [summarize [delay_record {80 60 80 60 80 60 80 60}]]
    list [format %.3f [dict get $summary mismatch]] [dict get $summary tplh] [dict get $summary tphl]
} -result {28.571 80.0 60.0}

test sizing-2.2 {stage 1 worse than stage 4 is the worst} -body {
    set summary [summarize [delay_record {80 60 70 70 70 70 70 66}]]
    list [dict get $summary stage] [format %.3f [dict get $summary mismatch]]
} -result {1 28.571}

test sizing-2.3 {stage 4 worse than stage 1 is the worst} -body {
    set summary [summarize [delay_record {70 66 70 70 70 70 60 80}]]
    list [dict get $summary stage] [format %.3f [dict get $summary mismatch]]
} -result {4 28.571}

test sizing-2.4 {per-stage delays are kept in ps} -body {
    set summary [summarize [delay_record {80 60 70 70 70 70 60 80}]]
    lindex [dict get $summary delays] 0
} -result {80.0 60.0}

# best width
test sizing-3.1 {the lower mismatch wins when it comes first} -body {
    set ::results {tt_fine {1.83 {masked "" mismatch 2.10} 1.84 {masked "" mismatch 2.50}}}
    least_mismatch tt_fine {1.83 1.84}
} -result {1.83 2.10}

test sizing-3.2 {the lower mismatch wins when it comes last} -body {
    set ::results {tt_fine {1.83 {masked "" mismatch 2.50} 1.84 {masked "" mismatch 2.10}}}
    least_mismatch tt_fine {1.83 1.84}
} -result {1.84 2.10}

test sizing-3.3 {a masked point is skipped} -body {
    set ::results {tt_fine {1.83 {masked 3} 1.84 {masked "" mismatch 2.50}}}
    least_mismatch tt_fine {1.83 1.84}
} -result {1.84 2.50}

test sizing-3.4 {every point masked fails with the deck name} -body {
    set ::results {ss_fine {1.83 {masked 3} 1.84 {masked 2}}}
    least_mismatch ss_fine {1.83 1.84}
} -returnCodes error -result {ss_fine.spice: the pulse is masked at every sweep point}

# masked node
test sizing-4.1 {n1 ahead of n4} -body {
    masked_node [peaks {0.0 0.5 0.0 1.8 1.2}] 0.9
} -result 1

test sizing-4.2 {n2 ahead of n3, keys written from n4 down} -body {
    masked_node [peaks {0.0 1.8 1.2 0.5 0.0} {4 3 2 1 0}] 0.9
} -result 2

test sizing-4.3 {a rising node 1 uV short of half the supply is masked} -body {
    masked_node [peaks {0.0 1.8 0.0 0.899999 1.8}] 0.9
} -result 3

test sizing-4.4 {a rising node 1 uV past half the supply is not} -body {
    masked_node [peaks {0.0 1.8 0.0 0.900001 0.0}] 0.9
} -result {}

test sizing-4.5 {a falling node 1 uV short of half the supply is masked} -body {
    masked_node [peaks {0.0 1.8 0.900001 0.0 1.8}] 0.9
} -result 2

test sizing-4.6 {a falling node 1 uV past half the supply is not} -body {
    masked_node [peaks {0.0 1.8 0.899999 1.8 0.0}] 0.9
} -result {}

test sizing-4.7 {measures lost from the masked stage on} -body {
    list [masked_measures 3] [masked_measures 0] [masked_measures ""]
} -result {{pulse tplh3 tphl3 tplh4 tphl4} {pulse tplh1 tphl1 tplh2 tphl2 tplh3 tphl3 tplh4 tphl4} {}}

# aborted analyses
test sizing-4.8 {an aborted analysis is told from a masked pulse} -body {
    list [ngspice::aborted {doAnalyses: TRAN:  Timestep too small; time = 1.0253e-10, timestep = 1.25e-25: trouble with node "vin#branch"}] \
        [ngspice::aborted {tran simulation(s) aborted}] \
        [ngspice::aborted {tplh3 = failed}] \
        [ngspice::aborted {RESULT sweep=1.835 wdev=1.835e-06}]
} -result {1 1 0 0}

# netlist reader
test sizing-5.1 {the extracted cell reads} -body {
    set cell [read_netlist [case zr_inv_4]]
    list [dict get $cell order] [llength [dict get $cell devices pfet]] \
        [llength [dict get $cell devices nfet]] [lindex [dict get $cell devices pfet] 0 2]
} -result {{A VGND VNB VPB VPWR Y} 4 4 1.835}

test sizing-5.2 {no .subckt zr_inv_4 fails} -body {
    read_netlist [case no_subckt]
} -returnCodes error -match glob -result {sweep: */no_subckt.spice: no .subckt zr_inv_4 header}

test sizing-5.3 {no pfet line fails} -body {
    read_netlist [case no_pfet]
} -returnCodes error -match glob -result {sweep: */no_pfet.spice: no sky130_fd_pr__pfet_01v8 device in zr_inv_4}

test sizing-5.4 {no nfet line fails} -body {
    read_netlist [case no_nfet]
} -returnCodes error -match glob -result {sweep: */no_nfet.spice: no sky130_fd_pr__nfet_01v8 device in zr_inv_4}

test sizing-5.5 {pfets of another kit are not taken} -body {
    read_netlist [case other_kit]
} -returnCodes error -match glob -result {sweep: */other_kit.spice: no sky130_fd_pr__pfet_01v8 device in zr_inv_4}

test sizing-5.6 {a width in metres fails} -body {
    read_netlist [case metres]
} -returnCodes error -match glob -result {sweep: */metres.spice: X0 has w=1.835e-6, expected microns*}

test sizing-5.7 {a missing file fails} -body {
    read_netlist [case missing]
} -returnCodes error -match glob -result {sweep: cannot read netlist */missing.spice}

# pulse option
test sizing-6.1 {the default deck keeps the 200 ps pulse} -setup {
    set ::run_dir [file join $scratch decks]
    ngspice::prepare $::run_dir
    file copy -force [case zr_inv_4] [file join $::run_dir zr_inv_4.spice]
} -body {
    write_deck default [spec::corner tt] zr_inv_4.spice $ports 1.835 probe
    set text [viewFile default.spice $::run_dir]
    list [regexp -inline {PULSE\([^)]*\)} $text] [regexp -inline {tran \S+ \S+} $text]
} -result {{{PULSE(0 1.8 100p 20p 20p 180p 100n)}} {{tran 1p 1340p}}}

test sizing-6.2 {a 1000 ps pulse widens the flat top and the run} -body {
    set saved $::pulse_ps
    set ::pulse_ps 1000
    write_deck long [spec::corner tt] zr_inv_4.spice $ports 1.835 probe
    set ::pulse_ps $saved
    set text [viewFile long.spice $::run_dir]
    list [regexp -inline {PULSE\([^)]*\)} $text] [regexp -inline {tran \S+ \S+} $text]
} -result {{{PULSE(0 1.8 100p 20p 20p 980p 100n)}} {{tran 1p 2140p}}}

test sizing-6.3 {the deck loads the generated models of its cell's devices} -body {
    set text [viewFile default.spice $::run_dir]
    regexp -line {^\.include "(.*)"$} $text -> include
    list [lrange [split $text \n] 3 4] [lindex [split [viewFile $include] \n] 1]
} -result [list [list ".include \"[file join $root build models tt_[format %08x [zlib crc32 {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}]].spice]\"" \
    {.include "zr_inv_4.spice"}] {* Devices: sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}]

test sizing-6.3 {a pulse shorter than one edge is refused} -body {
    set status [catch {exec tclsh [file join $root sizing sweep.tcl] -pulse 10 2>@1} output]
    list $status [lsearch -inline -glob [split $output \n] sweep:*]
} -result {1 {sweep: bad pulse width '10', expected at least 20 ps}}

test sizing-6.4 {a pulse that is not a number is refused} -body {
    set messages {}
    foreach value {1ns inf} {
        set status [catch {exec tclsh [file join $root sizing sweep.tcl] -pulse $value 2>@1} output]
        lappend messages $status [lsearch -inline -glob [split $output \n] sweep:*]
    }
    set messages
} -result {1 {sweep: bad pulse width '1ns', expected at least 20 ps} 1 {sweep: bad pulse width 'inf', expected at least 20 ps}}

# second simulation
test sizing-7.1 {stage 1 delays agree with a single-stage deck at tt} -body {
    set corner [spec::corner tt]
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]

    # Run the chain deck through the sweep's own code
    puts "sizing: chain deck at tt, pulse $::pulse_ps ps"
    set ::run_dir [file join $scratch chain]
    ngspice::prepare $::run_dir
    set ::corners [list $corner]
    set ::results {}
    set cell [read_netlist [case zr_inv_4]]
    lassign [netlist_jobs [case zr_inv_4] $cell {}] copies list
    ngspice::run $::run_dir $list 1
    lassign [lindex [dict get $::results tt_k1 1 delays] 0] chain_tplh chain_tphl

    # Drive one stage from a loaded driver and write its waveforms
    puts "sizing: single-stage deck at tt"
    set folder [ngspice::prepare [file join $scratch stage]]
    file copy -force [case zr_inv_4] [file join $folder zr_inv_4.spice]
    set lines [list "zr_inv_4 stage at a fanout of four" \
        ".lib \"$models\" [dict get $corner process]" \
        ".include \"zr_inv_4.spice\"" \
        ".temp [dict get $corner temp]" \
        "Vpwr vpwr 0 $vdd" \
        "Vin in 0 PULSE(0 $vdd 100p 20p 20p 180p 100n)" \
        "Xdriver in 0 0 vpwr vpwr a zr_inv_4" \
        "Xstage a 0 0 vpwr vpwr y zr_inv_4"]
    foreach index {1 2 3} {
        lappend lines "Xa$index a 0 0 vpwr vpwr a$index zr_inv_4"
    }
    foreach index {1 2 3 4} {
        lappend lines "Xy$index y 0 0 vpwr vpwr y$index zr_inv_4"
    }
    lappend lines .control "set wr_singlescale" "tran 1p 800p 0 1p" "wrdata stage.txt v(a) v(y)" .endc .end
    makeFile [join $lines \n] stage.spice $folder
    ngspice::run $folder {{deck stage.spice}} 1

    # Time the edges at half the supply
    set times {}
    set input {}
    set output {}
    foreach line [split [viewFile stage.txt $folder] \n] {
        if {[llength $line] == 3} {
            lassign $line time a y
            lappend times $time
            lappend input $a
            lappend output $y
        }
    }
    set stage_tplh [expr {([crossing $times $output $half rise] - [crossing $times $input $half fall]) * 1e12}]
    set stage_tphl [expr {([crossing $times $output $half fall] - [crossing $times $input $half rise]) * 1e12}]
    puts [format "sizing: stage 1 tpLH %.2f ps, tpHL %.2f ps in the chain, %.2f ps, %.2f ps alone" \
        $chain_tplh $chain_tphl $stage_tplh $stage_tphl]

    # Compare within 10 % and with the same sign of tpLH - tpHL
    set chain_skew [expr {$chain_tplh - $chain_tphl}]
    set stage_skew [expr {$stage_tplh - $stage_tphl}]
    list [expr {abs($chain_tplh / $stage_tplh - 1) < 0.1}] \
        [expr {abs($chain_tphl / $stage_tphl - 1) < 0.1}] \
        [expr {$chain_skew * $stage_skew > 0 || (abs($chain_skew) < 1 && abs($stage_skew) < 1)}]
} -cleanup {
    read_spec
} -result {1 1 1}

cleanupTests
