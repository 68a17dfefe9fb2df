# Characteriser tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
set scratch [makeDirectory char_scratch]

# Tests of bugs not fixed yet

# Name a case file
proc char_case {name} {
    return [file join $::root tests cases char $name]
}

# Lines of a case file
proc case_lines {name} {
    set channel [open [char_case $name] r]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# The RESULT line of point 0 in the real log
proc logged_line {} {
    return [lsearch -inline -glob [case_lines arc_point_0.out] RESULT*]
}

# Write a record as ngspice echoes it
proc result_line {record} {
    set line RESULT
    dict for {key value} $record {
        append line " $key=$value"
    }
    return $line
}

# Change or drop keys of the logged record
proc changed_line {changes {dropped {}}} {
    set record [ngspice::parse_line check [logged_line]]
    dict for {key value} $changes {
        dict set record $key $value
    }
    foreach key $dropped {
        dict unset record $key
    }
    return [result_line $record]
}

# Job of the real deck, as char::jobs lists it
proc arc_job {} {
    set keys {point}
    foreach edge {1 2} {
        lappend keys delay$edge slew$edge supply$edge input$edge rest$edge left$edge last$edge
    }
    return [dict create deck zr_inv_4_tt_A_Y_0_1_0.spice check char::arc_result count 1 vdd 1.8 \
        points {0 {0.01 0.0005}} edges {fall rise} corner tt kind arc max_load 0.5 side_index 0 keys $keys]
}

# Job of the real leakage deck
proc leakage_job {} {
    return [dict create deck zr_inv_4_tt_leakage.spice check char::leakage_result count 2 \
        states {{A 0} {A 1}} vdd 1.8 outputs {Y !A} corner tt kind leakage keys {state power level_y}]
}

# Read one line as the runner does
proc read_arc {line {failures {}}} {
    set job [arc_job]
    char::arc_result $job [ngspice::parse_line [dict get $job deck] $line] $failures
}

# Expected values of the logged point, worked from its raw numbers
proc worked_result {} {
    set raw [ngspice::parse_line check [logged_line]]
    foreach key [dict keys $raw] {
        set $key [dict get $raw $key]
    }
    set vdd 1.8
    set load 0.0005e-12
    set first 0.02e-9

    # Edge 1 is the input rise and the output fall, edge 2 the reverse; each edge's final state
    # leaks as the other edge's starting point
    return [list \
        {fall delay} [expr {$delay1 * 1e9}] \
        {fall slew} [expr {$slew1 * 1e9}] \
        {fall energy} [expr {(-$supply1 * $vdd + $rest2 * $vdd * ($last1 - $first)) * 1e12}] \
        {rise delay} [expr {$delay2 * 1e9}] \
        {rise slew} [expr {$slew2 * 1e9}] \
        {rise energy} [expr {(-$supply2 * $vdd + $rest1 * $vdd * ($last2 - $first) - $load * ($vdd - $left2) * $vdd) * 1e12}] \
        rise_capacitance [expr {abs($input1) / $vdd * 1e12}] \
        fall_capacitance [expr {abs($input2) / $vdd * 1e12}]]
}

# Paths of RESULT whose value is not within a billionth of EXPECTED
proc mismatches {result expected} {
    set wrong {}
    foreach {path value} $expected {
        set got [dict get $result {*}$path]
        if {abs($got - $value) > 1e-9 * abs($value)} {
            lappend wrong $path
        }
    }
    return $wrong
}

# Records of one side state on a 3 by 3 set of points, linear in slew and load, with the rise delay missed by EXTRA
proc linear_records {extra} {
    set points {}
    foreach slew {0.01 0.03 0.09} {
        foreach load {0.001 0.003 0.009} {
            set delay [expr {0.01 + 0.5 * $slew + 4.0 * $load}]
            set transition [expr {0.005 + 0.8 * $slew + 6.0 * $load}]
            set key [list $slew $load]
            set rise $delay
            if {[dict exists $extra $key]} {
                set rise [expr {$delay + [dict get $extra $key]}]
            }
            dict set points $key [dict create slew $slew load $load \
                rise [dict create delay $rise slew $transition] fall [dict create delay $delay slew $transition]]
        }
    }
    return [dict create {tt A Y 0} $points]
}

# Axes of the 2 by 2 grid around those points
set grid {{0.01 0.09} {0.001 0.009}}

# result reader
test char-1.1 {a garbled token fails naming the deck} -body {
    read_arc [string map {rest2= {rest2 }} [logged_line]]
} -returnCodes error -result {zr_inv_4_tt_A_Y_0_1_0.spice: garbled token 'rest2' in the result line}

test char-1.2 {a failed measure fails naming the measure} -body {
    read_arc [changed_line {slew2 {}}] {slew2}
} -returnCodes error -result {zr_inv_4_tt_A_Y_0_1_0.spice: measure slew2 failed}

test char-1.3 {a missing key fails naming the key} -body {
    read_arc [changed_line {} {rest2}]
} -returnCodes error -result {zr_inv_4_tt_A_Y_0_1_0.spice: no rest2 in the result line}

test char-1.4 {a point the deck does not hold fails} -body {
    read_arc [changed_line {point 3}]
} -returnCodes error -result {zr_inv_4_tt_A_Y_0_1_0.spice: unexpected point 3}

test char-1.5 {the logged point converts to ns, pF and pJ} -body {
    set result [read_arc [logged_line]]
    list [dict get $result slew] [dict get $result load] [mismatches $result [worked_result]]
} -result {0.01 0.0005 {}}

test char-1.6 {a falling output just past the settle band fails} -body {
    read_arc [changed_line {left1 0.000181}]
} -returnCodes error -result {zr_inv_4_tt_A_Y_0_1_0.spice: output 0.000181 V from its rail 0.0 V at the end, outside the settle band at 0.01 ns, 0.0005 pF}

test char-1.7 {a rising output just past the settle band fails} -body {
    read_arc [changed_line {left2 0.000181}]
} -returnCodes error -result {zr_inv_4_tt_A_Y_0_1_0.spice: output 0.000181 V from its rail 1.8 V at the end, outside the settle band at 0.01 ns, 0.0005 pF}

test char-1.8 {outputs just inside the settle band of either rail pass} -body {
    set result [read_arc [changed_line {left1 0.00018 left2 0.00018}]]
    dict get $result rise delay
} -result 0.0110664

test char-1.8a {a negative distance from the rail fails} -body {
    read_arc [changed_line {left1 -0.0001}]
} -returnCodes error -result {zr_inv_4_tt_A_Y_0_1_0.spice: output -0.0001 V from its rail 0.0 V at the end, outside the settle band at 0.01 ns, 0.0005 pF}

test char-1.8b {a rising output's energy loses only the charge its load took} -body {
    set full [dict get [read_arc [changed_line {left2 0}]] rise energy]
    set short [dict get [read_arc [changed_line {left2 0.00018}]] rise energy]
    format %.4g [expr {($short - $full) / (0.0005 * 0.00018 * 1.8)}]
} -result 1

test char-1.9 {a negative input charge on the input rise fails} -body {
    read_arc [changed_line {input1 2.42902E-14}]
} -returnCodes error -result {zr_inv_4_tt_A_Y_0_1_0.spice: input charge -2.42902e-14 C has the wrong sign for a rise edge at 0.01 ns, 0.0005 pF}

test char-1.10 {a positive input charge on the input fall fails} -body {
    read_arc [changed_line {input2 -2.43182E-14}]
} -returnCodes error -result {zr_inv_4_tt_A_Y_0_1_0.spice: input charge 2.43182e-14 C has the wrong sign for a fall edge at 0.01 ns, 0.0005 pF}

test char-1.11 {a zero slew fails} -body {
    read_arc [changed_line {slew2 0}]
} -returnCodes error -result {zr_inv_4_tt_A_Y_0_1_0.spice: slew2 is not positive at 0.01 ns, 0.0005 pF}

test char-1.11a {an output edge over just ten largest steps passes} -body {
    format %.4g [dict get [read_arc [changed_line {slew1 5.01E-12}]] fall slew]
} -result 0.00501

test char-1.11b {an output edge over just under ten largest steps fails} -body {
    read_arc [changed_line {slew1 4.99E-12}]
} -returnCodes error -result {zr_inv_4_tt_A_Y_0_1_0.spice: slew1 spans fewer than 10.0 steps of 0.0005 ns at 0.01 ns, 0.0005 pF}

test char-1.11c {a slow ramp sets a longer largest step than a light load alone} -body {
    list [char::number [dict get [char::timing 1.5 0.0005 0.5] step]] \
        [char::number [dict get [char::timing 0.282311 0.0005 0.5] step]]
} -result {0.0025 0.0005}

test char-1.12 {the logged leakage converts to nW} -body {
    set job [leakage_job]
    set results {}
    foreach line [lsearch -all -inline -glob [case_lines leakage.out] RESULT*] {
        set result [char::leakage_result $job [ngspice::parse_line zr_inv_4_tt_leakage.spice $line] {}]
        lappend results [dict get $result state] [format %.6g [dict get $result power]]
    }
    set results
} -result {{A 0} 0.0137768 {A 1} 2.56363}

test char-1.13 {an output off its level in a leakage state fails} -body {
    char::leakage_result [leakage_job] {state 0 power 1.37768E-11 level_y 0.9} {}
} -returnCodes error -result {zr_inv_4_tt_leakage.spice: Y at 0.9 V in state !A, expected 1.8 V}

# slowest side state
test char-2.1 {the slower second state wins with its slews} -body {
    arcs::slowest {fast {{0.010 0.020} {0.004 0.006}} slow {{0.012 0.025} {0.005 0.009}}}
} -result {{0.012 0.025} {0.005 0.009} {slow slow}}

test char-2.2 {the slower first state wins with its slews} -body {
    arcs::slowest {slow {{0.012 0.025} {0.005 0.009}} fast {{0.010 0.020} {0.004 0.006}}}
} -result {{0.012 0.025} {0.005 0.009} {slow slow}}

test char-2.3 {each point takes the slower state there} -body {
    arcs::slowest {first {{0.010 0.030} {0.004 0.015}} second {{0.020 0.025} {0.008 0.012}}}
} -result {{0.020 0.030} {0.008 0.015} {second first}}

test char-2.4 {unequal list lengths fail} -body {
    set messages {}
    foreach data {
        {first {{1 2 3} {1 2 3}} second {{1 2} {1 2}}}
        {first {{1 2} {1 2}} second {{1 2 3} {1 2 3}}}
        {first {{1 2 3} {1 2 3}} second {{1 2 3} {1 2}}}
    } {
        catch {arcs::slowest $data} message
        lappend messages $message
    }
    join $messages \n
} -result [join {
    {char: side state second has 2 delays and 2 slews, expected 3}
    {char: side state first has 2 delays and 2 slews, expected 3}
    {char: side state second has 3 delays and 2 slews, expected 3}
} \n]

test char-2.5 {an empty first state against a full one fails} -body {
    arcs::slowest {first {{} {}} second {{1 2} {1 2}}}
} -returnCodes error -result {char: side state first has 0 delays and 0 slews, expected 2}

test char-2.6 {no side state fails} -body {
    arcs::slowest {}
} -returnCodes error -result {char: no side state to pick from}

# arcs of a function
test char-3.1 {an inverter has one negative arc} -body {
    arcs::arcs Y !A {A}
} -result {{output Y input A sense negative_unate sides {{}}}}

test char-3.2 {an AND has positive arcs with the other input high} -body {
    arcs::arcs Y A&B {A B}
} -result {{output Y input A sense positive_unate sides {{B 1}}} {output Y input B sense positive_unate sides {{A 1}}}}

test char-3.3 {a NOR has negative arcs with the other input low} -body {
    arcs::arcs Y !(A|B) {A B}
} -result {{output Y input A sense negative_unate sides {{B 0}}} {output Y input B sense negative_unate sides {{A 0}}}}

test char-3.4 {an XOR is not unate} -body {
    arcs::arcs Y A^B {A B}
} -returnCodes error -result {char: Y = A^B is not unate in A; non-unate arcs are not characterised}

test char-3.5 {garbled functions fail} -body {
    set messages {}
    foreach function {A&& (A A) A$B} {
        lappend messages [catch {arcs::arcs Y $function {A B}} message] [lindex [split $message \n] 0]
    }
    join $messages \n
} -result [join {
    1 {char: cannot evaluate 'A&&': missing operand at _@_}
    1 {char: unbalanced '(' in '(A'}
    1 {char: unbalanced ')' in 'A)'}
    1 {char: cannot parse 'A$B' at '$B'}
} \n]

test char-3.6 {a side state as a when condition} -body {
    arcs::when {A 1 B 0 C 1}
} -result {A&!B&C}

# characterisation file
test char-4.1 {a missing file fails} -body {
    arcs::read_char [char_case missing.char]
} -returnCodes error -match glob -result {char: cannot read */missing.char}

test char-4.2 {an odd number of words fails} -body {
    arcs::read_char [char_case odd.char]
} -returnCodes error -match glob -result {char: */odd.char is not a list of keys and values}

test char-4.3 {an unknown key fails} -body {
    arcs::read_char [char_case unknown_key.char]
} -returnCodes error -match glob -result {char: */unknown_key.char: unknown key max_slew_ns}

test char-4.4 {outputs without max_load_pf fail} -body {
    arcs::read_char [char_case no_max_load.char]
} -returnCodes error -match glob -result {char: */no_max_load.char: a cell with outputs needs max_load_pf}

test char-4.5 {a zero or negative max_load_pf fails} -body {
    set messages {}
    foreach name {zero_load negative_load} {
        catch {arcs::read_char [char_case $name.char]} message
        lappend messages [string map [list "[char_case {}]/" {}] $message]
    }
    join $messages \n
} -result [join {
    {char: zero_load.char: bad max_load_pf '0'}
    {char: negative_load.char: bad max_load_pf '-0.5'}
} \n]

test char-4.6 {the real inverter and tap files read} -body {
    set inverter [arcs::read_char [file join $root cells zr_inv_4 zr_inv_4.char]]
    set tap [arcs::read_char [file join $root cells zr_tap_1 zr_tap_1.char]]
    list [dict get $inverter outputs] [dict get $inverter max_load_pf] [dict get $tap outputs]
} -result {{Y "!A"} 0.5 {}}

# interpolation and the arc bar
test char-5.1 {bilinear value at an inner point} -body {
    # s = 0.25 along the slews, t = 0.75 along the loads:
    # 0.75 * 0.25 * 1 + 0.75 * 0.75 * 2 + 0.25 * 0.25 * 3 + 0.25 * 0.75 * 5 = 2.4375
    arcs::interpolate {0.5 2.5} {0.25 0.75} {{1.0 2.0} {3.0 5.0}} 1.0 0.625
} -result 2.4375

test char-5.2 {bilinear values at the corners are the table entries} -body {
    list [arcs::interpolate {0.5 2.5} {0.25 0.75} {{1.0 2.0} {3.0 5.0}} 0.5 0.25] \
        [arcs::interpolate {0.5 2.5} {0.25 0.75} {{1.0 2.0} {3.0 5.0}} 2.5 0.75]
} -result {1.0 5.0}

# a flat second axis makes the table one-dimensional in the first
test char-5.2a {a value in the first interval of a three-point axis} -body {
    arcs::interpolate {1 2 4} {0 1} {{1 1} {4 4} {16 16}} 1.5 0.5
} -result 2.5

test char-5.2b {a value in the last interval of a three-point axis} -body {
    arcs::interpolate {1 2 4} {0 1} {{1 1} {4 4} {16 16}} 3.0 0.5
} -result 10.0

test char-5.2c {the interval search on a three-point axis} -body {
    list [arcs::Interval {1 2 4} 1.5] [arcs::Interval {1 2 4} 2.0] [arcs::Interval {1 2 4} 3.0]
} -result {0 1 1}

# s = 0.5 along {1 2 4}, t = 0.25 along {10 20 40}:
# 0.5 * 0.75 * 1 + 0.5 * 0.25 * 2 + 0.5 * 0.75 * 4 + 0.5 * 0.25 * 8 = 3.125
test char-5.2d {a point in the first cell of a 3 by 3 table} -body {
    arcs::interpolate {1 2 4} {10 20 40} {{1 2 3} {4 8 16} {9 27 81}} 1.5 12.5
} -result 3.125

test char-5.3 {misses of 5.1 and 4.9 ps on 100 ps are over and under the bar} -body {
    list [expr {[char::Over 0.1051 0.1] > 1}] [expr {[char::Over 0.1049 0.1] > 1}]
} -result {1 0}

test char-5.4 {misses of 2.1 and 1.9 ps on 10 ps are over and under the bar} -body {
    list [expr {[char::Over 0.0121 0.01] > 1}] [expr {[char::Over 0.0119 0.01] > 1}]
} -result {1 0}

test char-5.6 {a linear table misses nowhere} -body {
    lassign [char::misses $grid [linear_records {}] 0.5] worst place slews loads
    list [expr {$worst < 1e-6}] $slews $loads
} -result {1 {} {}}

test char-5.7 {a miss at a slew midpoint splits the slew interval only} -body {
    lassign [char::misses $grid [linear_records {{0.03 0.001} 0.01}] 0.5] worst place slews loads
    list [format %.2f $worst] $place $slews $loads
} -result {5.00 {tt A Y 0 rise delay at 0.03 ns, 0.001 pF: table 0.0290, ngspice 0.0390 ns} 0 {}}

test char-5.8 {a miss at a load midpoint splits the load interval only} -body {
    lassign [char::misses $grid [linear_records {{0.01 0.003} 0.01}] 0.5] worst place slews loads
    list $slews $loads
} -result {{} 0}

test char-5.9 {a miss at the centre alone splits both intervals} -body {
    lassign [char::misses $grid [linear_records {{0.03 0.003} 0.01}] 0.5] worst place slews loads
    list $slews $loads
} -result {0 0}

test char-5.10 {split intervals gain their midpoints} -body {
    char::refine {{0.01 0.09 0.81} {0.001 0.009}} {1 0} {0}
} -result {{0.01 0.03 0.09 0.27 0.81} {0.001 0.003 0.009}}

test char-5.11 {a flat list splits into rows} -body {
    char::Rows {1 2 3 4 5 6} 3
} -result {{1 2 3} {4 5 6}}

test char-5.12 {the times of point 0 match the real deck} -body {
    set times [char::timing 0.01 0.0005 0.5]
    set deck [join [case_lines arc_point_0.spice] \n]
    regexp {alter @vin\[pulse\] = \[ 0.0 1.8 (\S+)n (\S+)n} $deck -> first ramp
    regexp {tran \S+ (\S+)n 0 (\S+)n} $deck -> stop step
    set computed [lmap key {first ramp stop step} {char::number [dict get $times $key]}]
    expr {$computed eq [list $first $ramp $stop $step]}
} -result 1

test char-5.12a {each edge stops once the ramp is done and the output is in the settle band} -body {
    lsearch -all -inline -glob [case_lines arc_point_0.spice] {stop when *}
} -result {{stop when v(a) > 1.79982 when v(y) < 0.00018} {stop when v(a) < 0.00018 when v(y) > 1.79982}}

# Write an arc deck of two points at a share of the step, and list its tran lines
proc tran_lines {name share} {
    set path [makeFile {} $name $::scratch]
    set description [dict create cell zr_inv_4 ports {A VGND VNB VPB VPWR Y} max_load_pf 0.5]
    set arc [dict create input A output Y sense negative_unate]
    set corner [dict create name tt process tt vdd 1.8 temp 25]
    char::arc_deck $path $description $arc {} $corner {{0 0.01 0.0005} {1 1.5 0.5}} $share
    return [lsearch -all -inline -regexp [split [viewFile $name $::scratch] \n] {^tran }]
}

test char-5.13 {a deck run again takes 0.8 of every step and the same stop time} -body {
    lmap plain [tran_lines plain.spice 1.0] again [tran_lines again.spice 0.8] {
        lassign $plain - step stop - largest
        lassign $again - step_again stop_again - largest_again
        list [format %.4g [expr {[string trimright $step_again n] / [string trimright $step n]}]] \
            [format %.4g [expr {[string trimright $largest_again n] / [string trimright $largest n]}]] \
            [expr {$stop eq $stop_again}]
    }
} -result {{0.8 0.8 1} {0.8 0.8 1} {0.8 0.8 1} {0.8 0.8 1}}

test char-5.14 {an aborted point comes back to be run again} -body {
    read_arc [logged_line] {{aborted: doAnalyses: TRAN:  Timestep too small; time = 5.3e-09} delay2}
} -result {point 0 aborted {doAnalyses: TRAN:  Timestep too small; time = 5.3e-09}}

# Put canned records run again in place of the aborted one
proc run_again {rerun} {
    set job [dict merge [arc_job] [dict create deck zr_inv_4_tt_A_Y_0_1_0_again.spice first zr_inv_4_tt_A_Y_0_1_0.spice \
        points {0 {0.01 0.0005}} count 1]]
    set results [dict create zr_inv_4_tt_A_Y_0_1_0.spice {{point 0 aborted {Timestep too small}} {slew 0.01 load 0.0015}}]
    char::merge_again $results [list $job] $rerun
}

test char-5.15 {the record of a point run again takes the aborted one's place} -body {
    run_again {zr_inv_4_tt_A_Y_0_1_0_again.spice {{slew 0.01 load 0.0005}}}
} -result {zr_inv_4_tt_A_Y_0_1_0.spice {{slew 0.01 load 0.0005} {slew 0.01 load 0.0015}}}

test char-5.16 {a point that aborts twice stops the run} -body {
    run_again {zr_inv_4_tt_A_Y_0_1_0_again.spice {{point 0 aborted {Timestep too small}}}}
} -returnCodes error -result {zr_inv_4_tt_A_Y_0_1_0_again.spice: point 0 aborted again: Timestep too small}

test char-5.17 {an aborted point gets a deck of its own at 0.8 of the step} -body {
    set job [dict merge [arc_job] [dict create deck zq/first.spice arc [dict create input A output Y sense negative_unate] \
        side {} points {0 {0.01 0.0005} 1 {0.01 0.0015}} count 2]]
    set description [dict create cell zr_inv_4 ports {A VGND VNB VPB VPWR Y} max_load_pf 0.5]
    file mkdir [file join $::scratch zq]
    set again [char::again_jobs $description $::scratch [list $job] \
        [dict create zq/first.spice {{point 0 aborted {Timestep too small}} {slew 0.01 load 0.0015}}]]
    list [llength $again] [dict get [lindex $again 0] deck] [dict get [lindex $again 0] points] \
        [dict get [lindex $again 0] first] [file exists [file join $::scratch zq first_again.spice]]
} -result {1 zq/first_again.spice {0 {0.01 0.0005}} zq/first.spice 1}

# split intervals only
test char-5.18 {the halves of a split slew interval are probed again} -body {
    set open [char::opened $grid {0} {}]
    set axes [char::refine $grid {0} {}]
    list $open [lsort [char::wanted $axes {} $open]]
} -result {{slew {{0.01 0.03} {0.03 0.09}} load {}} {{0.01 0.001} {0.01 0.009} {0.0173205 0.001} {0.0173205 0.009} {0.03 0.001} {0.03 0.009} {0.0519615 0.001} {0.0519615 0.009} {0.09 0.001} {0.09 0.009}}}

test char-5.19 {an interval that was not split is not probed again} -body {
    set axes {{0.01 0.03 0.09} {0.001 0.003 0.009}}
    set open [dict create slew {{0.01 0.03}} load {}]
    set wanted [char::wanted $axes {} $open]
    list [expr {{0.0173205 0.001} in $wanted}] [expr {{0.0519615 0.001} in $wanted}] \
        [expr {{0.01 0.00173205} in $wanted}] [expr {{0.0173205 0.00173205} in $wanted}]
} -result {1 0 0 0}

test char-5.20 {a miss outside the open intervals is not judged} -body {
    set open [dict create slew {} load {{0.001 0.009}}]
    lassign [char::misses $grid [linear_records {{0.03 0.001} 0.01}] 0.5 $open] worst place slews loads
    list [format %.2f $worst] $slews $loads
} -result {0.00 {} {}}

test char-5.21 {the same miss is judged while every interval is open} -body {
    lassign [char::misses $grid [linear_records {{0.03 0.001} 0.01}] 0.5] worst place slews loads
    list [expr {$worst > 0.5}] $slews $loads
} -result {1 0 {}}

# one pool for every cell
proc pool_root {name cells} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    foreach cell $cells {
        file mkdir [file join $folder cells $cell] [file join $folder build extracted] [file join $folder build lef]
        file copy [char_case pool/$cell.char] [file join $folder cells $cell]
        file copy [char_case pool/$cell.spice] [file join $folder build extracted]
        file copy [char_case pool/$cell.lef] [file join $folder build lef]
    }
    return $folder
}

# Run the pool in a scratch project and write its records
proc pool_run {folder cells} {
    set saved $char::root
    set char::root $folder
    try {
        set failed [char::run $cells 2]
        char::record $cells $failed
        return $failed
    } finally {
        set char::root $saved
    }
}

# Verdict of each cell: failed keys, result, done stamp and stage record
proc pool_outcome {folder failed} {
    set outcome [list [dict keys $failed]]
    foreach cell {zq_good zq_bad} {
        lappend outcome [file exists [file join $folder build char $cell tt.result]] \
            [file exists [file join $folder build char $cell done]] \
            [lindex [split [viewFile $cell.char [file join $folder build stage]] \n] 0]
    }
    return $outcome
}

test char-7.1 {a failing deck of one cell leaves the other cell to finish, bad cell first} -body {
    set folder [pool_root pool_bad_first {zq_good zq_bad}]
    set failed [pool_run $folder {zq_bad zq_good}]
    list [pool_outcome $folder $failed] [string match {ngspice: zq_bad/zq_bad_*_leakage.spice: Error*} \
        [dict get $failed zq_bad]]
} -result {{zq_bad 1 1 ok 0 0 fail} 1}

test char-7.2 {a failing deck of one cell leaves the other cell to finish, bad cell last} -body {
    set folder [pool_root pool_bad_last {zq_good zq_bad}]
    set failed [pool_run $folder {zq_good zq_bad}]
    pool_outcome $folder $failed
} -result {zq_bad 1 1 ok 0 0 fail}

test char-7.3 {a cell without a netlist fails alone before any deck runs} -body {
    set folder [pool_root pool_missing {zq_good zq_bad}]
    file delete [file join $folder build extracted zq_bad.spice]
    set failed [pool_run $folder {zq_bad zq_good}]
    list [pool_outcome $folder $failed] [string match {*cannot read*zq_bad.spice*} [dict get $failed zq_bad]]
} -result {{zq_bad 1 1 ok 0 0 fail} 1}

test char-7.4 {the cost of a clean pool counts every deck} -body {
    set folder [pool_root pool_cost {zq_good}]
    set saved $char::root
    set char::root $folder
    try {
        char::run {zq_good} 2
        set lines [char::cost {zq_good}]
    } finally {
        set char::root $saved
    }
    list [lindex $lines 0] [regexp {^char: pool \S+ s on 2 cores, 2 decks, } [lindex $lines end]]
} -match glob -result {{char: cost zq_good tt: 0 points in 1 decks, * s in decks, * s of analysis, 0.0 ms a transient, 0.000 ns simulated a point} 1}

# ports and area
test char-6.1 {the extracted netlist gives its ports in order} -body {
    char::read_ports [char_case zr_inv_4.spice] zr_inv_4
} -result {A VGND VNB VPB VPWR Y}

test char-6.1a {ports on a continuation line are read too} -body {
    char::read_ports [char_case continued.spice] zr_inv_4
} -result {A VGND VNB VPB VPWR Y}

test char-6.2 {a netlist without the cell's .subckt fails} -body {
    char::read_ports [char_case no_subckt.spice] zr_inv_4
} -returnCodes error -match glob -result {char: */no_subckt.spice has no .subckt zr_inv_4}

test char-6.3 {a missing netlist fails} -body {
    char::read_ports [char_case missing.spice] zr_inv_4
} -returnCodes error -match glob -result {char: cannot read */missing.spice}

test char-6.4 {the LEF SIZE gives the area} -body {
    format %.4f [char::read_area [char_case zr_inv_4.lef] zr_inv_4]
} -result 12.5120

test char-6.5 {a LEF without SIZE fails} -body {
    char::read_area [char_case no_size.lef] zr_inv_4
} -returnCodes error -match glob -result {char: */no_size.lef has no SIZE for zr_inv_4}

test char-6.6 {the SIZE of the named macro, not of a later one} -body {
    format %.4f [char::read_area [char_case two_macros.lef] zr_inv_4]
} -result 12.5120

test char-6.7 {no SIZE in the named macro fails though a later one has it} -body {
    char::read_area [char_case size_in_next.lef] zr_inv_4
} -returnCodes error -match glob -result {char: */size_in_next.lef has no SIZE for zr_inv_4}

cleanupTests
