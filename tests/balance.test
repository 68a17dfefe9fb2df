# Rise and fall balance check tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root audit balance.tcl]
set cases [file join $root tests cases balance]
set scratch [makeDirectory balance_scratch]
spec::load

# A flat arc whose rise and fall tables hold one value each, in ns
proc flat_arc {delay_rise delay_fall slew_rise slew_fall} {
    set tables {}
    foreach name {cell_rise cell_fall rise_transition fall_transition} \
            value [list $delay_rise $delay_fall $slew_rise $slew_fall] {
        dict set tables $name [list {0.01 1.0} {0.001 0.5} [list [list $value $value] [list $value $value]]]
    }
    return [dict create input A output Y sense negative_unate capacitance 0.01 tables $tables]
}

proc two_points {} {
    return [list [dict create name fo4 slew 0.05 load 0.04] [dict create name max slew 0.05 load 0.5]]
}

# Run figures in ps at two points
proc figures {first second} {
    set result {}
    foreach index {1 2} values [list $first $second] {
        foreach key {delay_rise delay_fall slew_rise slew_fall} value $values {
            dict set result $index $key $value
        }
    }
    return $result
}

# Copy a built Liberty into the scratch folder, with a cell's tables swapped
proc swapped_copy {corner cell} {
    set source [file join $::root [dict get [lindex [balance::corners [file join $::root signoff zora.toml]] \
        [expr {$corner eq "tt" ? 0 : 1}]] lib]]
    set path [file join $::scratch swapped_${corner}_$cell.lib]
    file copy -force $source $path
    puts "balance.test: swapping $cell in [file tail $path]"
    exec tclsh [file join $::root tests faults swap_tables.tcl] $path $cell
    return $path
}

# The corners of the spec with other Liberty files
proc corners_with {tt ss} {
    set result {}
    foreach corner [balance::corners [file join $::root signoff zora.toml]] {
        dict set corner lib [expr {[dict get $corner name] eq "tt" ? $tt : $ss}]
        lappend result $corner
    }
    return $result
}

# judging one kind at one point
test balance-1.1 {run edges 0.51 ps apart are judged} -body {
    lindex [balance::judge 80.51 80.0 79.0 80.0] 0
} -result sign

test balance-1.2 {run edges 0.49 ps apart are not judged, whatever the Liberty says} -body {
    lindex [balance::judge 80.49 80.0 79.0 80.0] 0
} -result balanced

test balance-1.3 {the same two cases with the fall edge slower} -body {
    list [lindex [balance::judge 80.0 80.51 81.0 80.0] 0] [lindex [balance::judge 80.0 80.49 81.0 80.0] 0]
} -result {sign balanced}

test balance-1.4 {the Liberty 1.01 ps past the run fails in both directions} -body {
    list [lindex [balance::judge 85.0 80.0 86.01 80.0] 0] [lindex [balance::judge 85.0 80.0 83.99 80.0] 0]
} -result {gap gap}

test balance-1.5 {the Liberty 0.99 ps off passes in both directions} -body {
    list [lindex [balance::judge 85.0 80.0 85.99 80.0] 0] [lindex [balance::judge 85.0 80.0 84.01 80.0] 0]
} -result {ok ok}

test balance-1.6 {opposite signs fail in both orders, and so does a Liberty with no difference} -body {
    list [lindex [balance::judge 85.0 80.0 80.0 85.0] 0] [lindex [balance::judge 80.0 85.0 85.0 80.0] 0] \
        [lindex [balance::judge 85.0 80.0 80.0 80.0] 0]
} -result {sign sign sign}

test balance-1.7 {the differences are rise minus fall} -body {
    lrange [balance::judge 85.0 80.0 84.5 80.0] 1 2
} -result {5.0 4.5}

# judging an arc at two points
test balance-2.1 {a failing first point fails the arc} -body {
    lrange [balance::verdict [flat_arc 0.085 0.080 0.030 0.030] \
        [figures {80 85 30 30} {85 80 30 30}] [two_points]] 0 1
} -result {FAIL {{fo4 delay sign}}}

test balance-2.2 {a failing second point fails the arc} -body {
    lrange [balance::verdict [flat_arc 0.085 0.080 0.030 0.030] \
        [figures {85 80 30 30} {80 85 30 30}] [two_points]] 0 1
} -result {FAIL {{max delay sign}}}

test balance-2.3 {a slew gap is named with its size} -body {
    lrange [balance::verdict [flat_arc 0.085 0.080 0.032 0.030] \
        [figures {85 80 34 30} {85 80 34 30}] [two_points]] 0 1
} -result {FAIL {{fo4 slew 2.00 ps apart} {max slew 2.00 ps apart}}}

test balance-2.4 {an arc balanced within 0.5 ps at both points is not judged} -body {
    lrange [balance::verdict [flat_arc 0.080 0.0804 0.030 0.030] \
        [figures {80.4 80 30 30.3} {80 80.2 30.1 30}] [two_points]] 0 1
} -result {balanced {}}

test balance-2.5 {an arc that agrees passes} -body {
    lindex [balance::verdict [flat_arc 0.085 0.080 0.030 0.032] \
        [figures {85 80 30 32} {85.5 80 30 32.5}] [two_points]] 0
} -result pass

# the fanout-of-four point
test balance-3.1 {the chain transition is a fixed point of the mean transition} -body {
    set arc [flat_arc 0.08 0.08 0.03 0.05]
    format %.4f [balance::chain_slew $arc 0.04]
} -result 0.0400

test balance-3.2 {a swap leaves both points where they were} -body {
    set clean [balance::points [flat_arc 0.08 0.09 0.03 0.05]]
    set swapped [balance::points [flat_arc 0.09 0.08 0.05 0.03]]
    expr {$clean eq $swapped}
} -result 1

# missing and garbled inputs
test balance-4.1 {a cell missing from the Liberty fails} -body {
    balance::plan zr_nothing_1 [corners_with [swapped_copy tt zr_inv_4] [swapped_copy ss zr_inv_4]]
} -returnCodes error -result "balance: zr_nothing_1: no cell group in [file join $scratch swapped_tt_zr_inv_4.lib]"

test balance-4.2 {a missing table fails} -body {
    set path [file join $scratch no_table.lib]
    set channel [open [file join $root lib zora_tt_025C_1v80.lib] r]
    set text [read $channel]
    close $channel
    set place [string first "cell_fall (" $text]
    set channel [open $path w]
    puts -nonewline $channel [string replace $text $place [expr {$place + 8}] "cell_fell"]
    close $channel
    balance::plan zr_inv_4 [corners_with $path $path]
} -returnCodes error -result "balance: zr_inv_4: no cell_fall table from A to Y in [file join $scratch no_table.lib]"

test balance-4.3 {a missing netlist fails} -body {
    set balance::extracted [file join $scratch nowhere]
    balance::plan zr_inv_4 [corners_with [file join $root lib zora_tt_025C_1v80.lib] [file join $root lib zora_ss_100C_1v60.lib]]
} -cleanup {
    set balance::extracted [file join $root build extracted]
} -returnCodes error -result "balance: zr_inv_4: cannot read [file join $scratch nowhere zr_inv_4.spice]"

test balance-4.4 {a garbled Liberty fails} -body {
    set path [file join $scratch garbled.lib]
    set channel [open $path w]
    puts $channel "library (x) \{\n    time_unit : \"1ns\" ;\n    cell (zr_inv_4) \{\n"
    close $channel
    balance::plan zr_inv_4 [corners_with $path $path]
} -returnCodes error -match glob -result "liberty: *"

test balance-4.5 {a Liberty in another time unit fails} -body {
    set path [file join $scratch picoseconds.lib]
    set channel [open [file join $root lib zora_tt_025C_1v80.lib] r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {{time_unit : "1ns"} {time_unit : "1ps"}} $text]
    close $channel
    balance::plan zr_inv_4 [corners_with $path $path]
} -returnCodes error -result "balance: [file join $scratch picoseconds.lib]: time_unit '1ps' is not 1ns"

test balance-4.6 {an unknown option and an unknown corner fail} -body {
    list [catch {balance::main {-slow zr_inv_4}} first] $first [catch {balance::main {-corner nokit zr_inv_4}} second] $second
} -result {1 {balance: unknown option -slow} 1 {balance: no corner nokit}}

test balance-4.7 {a missing cell fails alone and the other cells are still judged} -body {
    lassign [balance::check {zr_nothing_1 zr_tap_1} [corners_with [file join $root lib zora_tt_025C_1v80.lib] \
        [file join $root lib zora_ss_100C_1v60.lib]] [file join $scratch check]] lines failures
    list [lmap line $lines {lrange $line 0 3}] $failures
} -result {{{zr_tap_1 tt - no} {zr_tap_1 ss - no} {zr_nothing_1 - - FAIL}} {{zr_nothing_1 all -}}}

# runs on the built netlists
set clean_lines {}
set results {}
if {[file isfile [file join $root build extracted zr_inv_4.spice]] && [file isfile [file join $root build extracted zr_buf_8.spice]]} {
    testConstraint built 1
    puts "balance.test: running zr_inv_4 and zr_buf_8 at tt and ss"
    lassign [balance::plan {zr_inv_4 zr_buf_8} [balance::corners [file join $root signoff zora.toml]]] jobs entries
    set results [balance::measure [file join $scratch runs] $jobs]
    set clean_lines [lindex [balance::report $entries $results] 0]
}

# Verdicts of a cell on a Liberty pair, from the runs above
proc verdicts {cell tt ss} {
    lassign [balance::plan $cell [corners_with $tt $ss]] jobs entries
    lassign [balance::report $entries $::results] lines failures
    return [lmap line $lines {lindex $line 3}]
}

test balance-5.1 {the built library passes} -constraints built -body {
    lmap line $clean_lines {lrange $line 0 3}
} -result {{zr_inv_4 tt A-Y pass} {zr_inv_4 ss A-Y pass} {zr_buf_8 tt A-X pass} {zr_buf_8 ss A-X pass}}

test balance-5.2 {zr_inv_4 swapped in the ss Liberty fails at ss alone} -constraints built -body {
    verdicts zr_inv_4 [file join $root build lib zora_tt_025C_1v80.lib] [swapped_copy ss zr_inv_4]
} -result {pass FAIL}

test balance-5.3 {zr_inv_4 swapped in the tt Liberty fails at tt alone} -constraints built -body {
    verdicts zr_inv_4 [swapped_copy tt zr_inv_4] [file join $root build lib zora_ss_100C_1v60.lib]
} -result {FAIL pass}

test balance-5.4 {zr_buf_8 swapped in the ss Liberty fails} -constraints built -body {
    verdicts zr_buf_8 [file join $root build lib zora_tt_025C_1v80.lib] [swapped_copy ss zr_buf_8]
} -result {pass FAIL}

# second computation at one point
test balance-6.1 {the check's run of zr_inv_4 at tt agrees with a deck written by hand} -constraints built -body {
    global env
    set folder [file join $scratch hand]
    ngspice::prepare $folder
    set channel [open [file join $cases hand_zr_inv_4_tt.sp] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder hand.sp] w]
    puts -nonewline $channel [string map [list @MODELS@ \
        [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] \
        @NETLIST@ [file join $root build extracted zr_inv_4.spice]] $text]
    close $channel
    puts "balance.test: running the hand deck"
    set hand [lindex [dict get [ngspice::run $folder [list [dict create deck hand.sp count 1]]] hand.sp] 0]

    # Same point through the check's own deck
    set library [balance::library [file join $root build lib zora_tt_025C_1v80.lib]]
    set arc [lindex [balance::arcs_of $library tt zr_inv_4] 0]
    set job [dict create name own cell zr_inv_4 netlist [file join $root build extracted zr_inv_4.spice] \
        ports [balance::ports [file join $root build extracted zr_inv_4.spice] zr_inv_4] arc $arc \
        corner [spec::corner tt] thresholds [balance::thresholds $library tt] \
        points [list [dict create name hand slew 0.065 load 0.054]]]
    set own [dict get [balance::measure [file join $scratch own] [list $job]] own 1]
    set gaps {}
    foreach key {delay_rise delay_fall slew_rise slew_fall} {
        set value [expr {[dict get $hand $key] * 1e12}]
        puts "balance.test: $key hand [format %.2f $value] ps, check [format %.2f [dict get $own $key]] ps"
        lappend gaps [expr {abs($value - [dict get $own $key]) < 0.1}]
    }
    set gaps
} -result {1 1 1 1}

# Leave no globals behind for the test files that follow in this interpreter
foreach name {path channel text place clean swapped arc library job own hand gaps folder lines failures
        jobs entries results clean_lines first second value key} {
    unset -nocomplain $name
}
cleanupTests
