# Shared ngspice runner tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl ngspice.tcl]
set scratch [makeDirectory ngspice_scratch]
ngspice::prepare $scratch

# Count the cores that nproc gives without the OpenMP limit
testConstraint twoCores [expr {[exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc] > 1}]

# Write a deck into a folder
proc deck {name circuit control {folder ""}} {
    if {$folder eq ""} {
        set folder $::scratch
    }
    set lines [list "$name deck" {*}$circuit .control {*}$control .endc .end]
    makeFile [join $lines \n] $name.spice $folder
    return $name.spice
}

# Write a divider that steps its lower resistor
proc divider {name {echo {RESULT r=$r vout=$&vout}} {after {}} {folder ""}} {
    deck $name {"V1 in 0 1" "R1 in out 1k" "R2 out 0 1k"} [list \
        "foreach r 1000 2000 3000" "  alter R2 \$r" "  op" "  let vout = v(out)" "  echo \"$echo\"" end {*}$after] \
        $folder
}

# Write an RC step with one meas tran per level
proc crossing {name levels {folder ""}} {
    deck $name {"V1 in 0 PULSE(0 1 1n 1n 1n 5n 20n)" "R1 in out 1k" "C1 out 0 1p"} [list \
        "foreach level $levels" "  tran 0.1n 10n" "  meas tran cross when v(out)=\$level rise=1" \
        "  echo \"RESULT level=\$level cross=\$&cross\"" end] \
        $folder
}

# Write a transient of 200k points, about a second of ngspice
proc transient {name {folder ""}} {
    deck $name {"V1 in 0 PULSE(0 1 1n 1n 1n 5n 20n)" "R1 in out 1k" "C1 out 0 1p"} [list \
        "tran 1p 200n" "meas tran top max v(out)" {echo "RESULT top=$&top"}] $folder
}

# Write five dividers and their jobs
proc dividers {} {
    set jobs {}
    foreach name {first second third fourth fifth} {
        lappend jobs [dict create deck [divider $name] count 3]
    }
    return $jobs
}

# Name the decks that gave the records of a clean divider
proc clean_decks {results} {
    set names {}
    foreach name [lsort [dict keys $results]] {
        if {[dict get $results $name] eq $::divided} {
            lappend names $name
        }
    }
    return $names
}

# Records of a clean divider deck
set divided {{r 1000 vout 0.5} {r 2000 vout 0.666667} {r 3000 vout 0.75}}

# folder and lines
test ngspice-1.1 {the run folder keeps ngspice on one thread} -body {
    set folder [ngspice::prepare [file join $scratch threads]]
    list [lsearch -inline [split [viewFile .spiceinit $folder] \n] *num_threads*] $env(OMP_NUM_THREADS)
} -result {{set num_threads=1} 1}

test ngspice-1.2 {measure names from the failure lines that ngspice prints} -body {
    list [ngspice::failed_measure a.spice {Error: measure  tplh2  trig(TARG) : out of interval}] \
        [ngspice::failed_measure a.spice { meas tran tplh2 trig v(n1) val=0.8 fall=1 targ v(n2) val=0.8 rise=1 failed!}] \
        [ngspice::failed_measure a.spice {Error: &pulse: no such variable.}] \
        [ngspice::failed_measure a.spice {No. of Data Rows : 120}]
} -result {tplh2 tplh2 pulse {}}

test ngspice-1.3 {any other error line fails with the deck name} -body {
    ngspice::failed_measure a.spice {Error: incomplete or empty netlist}
} -returnCodes error -result {a.spice: Error: incomplete or empty netlist}

# results
test ngspice-2.1 {a clean deck returns its records in order} -body {
    ngspice::run $scratch [list [dict create deck [divider clean] count 3]] 1
} -result [list clean.spice $divided]

test ngspice-2.2 {a garbled token fails with the deck name} -body {
    ngspice::run $scratch [list [dict create deck [divider garbled {RESULT r=$r vout $&vout}]]] 1
} -returnCodes error -result {ngspice: garbled.spice: garbled token 'vout' in the result line}

test ngspice-2.3 {a measure that never crosses fails with the deck and the measure} -body {
    ngspice::run $scratch [list [dict create deck [crossing never {0.5 5}] count 2]] 1
} -returnCodes error -result {ngspice: never.spice: measure cross failed}

test ngspice-2.4 {a missing key fails with the deck name} -body {
    ngspice::run $scratch [list [dict create deck [divider keys] keys {r vout vin}]] 1
} -returnCodes error -result {ngspice: keys.spice: no vin in the result line}

test ngspice-2.5 {fewer results than expected fail} -body {
    ngspice::run $scratch [list [dict create deck [divider short] count 4]] 1
} -returnCodes error -result {ngspice: short.spice: 3 of 4 results reported}

test ngspice-2.6 {a deck that does not exist fails} -body {
    ngspice::run $scratch [list [dict create deck absent.spice]] 1
} -returnCodes error -result {ngspice: absent.spice: no such deck}

# A reltol far below what the step can resolve aborts the first point with
# "Timestep too small". The second point runs clean, so ngspice exits 0.
test ngspice-2.7 {an aborted analysis fails though ngspice exits 0} -body {
    deck aborted {"V1 in 0 PULSE(0 1 1n 1n 1n 5n 20n)" "R1 in out 1k" "C1 out 0 1p" ".options trtol=1e-12"} {
        "foreach tolerance 1e-14 1e-3"
        "  option reltol=$tolerance"
        "  tran 1p 10n"
        "  meas tran top max v(out)"
        "  echo \"RESULT tolerance=$tolerance top=$&top\""
        end
    }
    ngspice::run $scratch [list [dict create deck aborted.spice count 2]] 1
} -returnCodes error -match glob -result {ngspice: aborted.spice: *Timestep too small*}

test ngspice-2.8 {the aborted deck passes when the abort lines are not read} -setup {
    rename ngspice::aborted ngspice::saved_aborted
    proc ngspice::aborted {line} {
        return 0
    }
} -body {
    dict get [ngspice::run $scratch [list [dict create deck aborted.spice count 2]] 1] aborted.spice
} -cleanup {
    rename ngspice::aborted {}
    rename ngspice::saved_aborted ngspice::aborted
} -match glob -result {{tolerance 1e-14 top *} {tolerance 1e-3 top *}}

# Keep the failures that the runner hands to a check
proc keep_failures {job record failures} {
    dict set record failures $failures
    return $record
}

test ngspice-2.10 {an abort reaches the check of the next result, and that result's alone} -body {
    set results [ngspice::run $scratch [list [dict create deck aborted.spice count 2 check keep_failures]] 1]
    lmap record [dict get $results aborted.spice] {
        list [dict get $record tolerance] [lmap name [dict get $record failures] {string range $name 0 25}]
    }
} -result {{1e-14 {{aborted: doAnalyses: TRAN:}}} {1e-3 {}}}

test ngspice-2.11 {an abort after the last result fails} -body {
    deck late {"V1 in 0 PULSE(0 1 1n 1n 1n 5n 20n)" "R1 in out 1k" "C1 out 0 1p" ".options trtol=1e-12"} {
        "option reltol=1e-3"
        "tran 1p 10n"
        "meas tran top max v(out)"
        "echo \"RESULT top=$&top\""
        "option reltol=1e-14"
        "tran 1p 10n"
        "option reltol=1e-3"
        "op"
    }
    ngspice::run $scratch [list [dict create deck late.spice count 1]] 1
} -returnCodes error -match glob -result {ngspice: late.spice: *Timestep too small*}

test ngspice-2.9 {a non-zero exit of ngspice fails} -body {
    ngspice::run $scratch [list [dict create deck [divider quit {RESULT r=$r vout=$&vout} {"quit 3"}] count 3]] 1
} -returnCodes error -result {ngspice: quit.spice: ngspice failed: child process exited abnormally}

# job limit
test ngspice-3.1 {with one job at a time every deck finishes} -body {
    clean_decks [ngspice::run $scratch [dividers] 1]
} -result {fifth.spice first.spice fourth.spice second.spice third.spice}

test ngspice-3.2 {with three jobs at a time every deck finishes} -body {
    clean_decks [ngspice::run $scratch [dividers] 3]
} -result {fifth.spice first.spice fourth.spice second.spice third.spice}

test ngspice-3.3 {a job that a then script adds runs} -body {
    divider added
    set job [dict create deck [divider parent] count 3 then {ngspice::add {deck added.spice count 3}}]
    clean_decks [ngspice::run $scratch [list $job] 1]
} -result {added.spice parent.spice}

# GNU nproc gives OMP_NUM_THREADS when it is set, and prepare sets it to 1,
# so after prepare a run without a job count runs one deck at a time.
test ngspice-3.4 {without a job count a second deck starts before the first ends} -constraints twoCores -body {
    set folder [ngspice::prepare [file join $scratch cores]]
    divider one {RESULT r=$r vout=$&vout} {} $folder
    divider two {RESULT r=$r vout=$&vout} {} $folder
    proc started {job record failures} {
        lappend ::started [file exists [file join $::folder two.log]]
        return $record
    }
    set started {}
    ngspice::run $folder {{deck one.spice check started} {deck two.spice}}
    lindex $started 0
} -result 1

# The runner opens the log before it starts ngspice, so a blocked log stops the deck before it runs.
test ngspice-3.5 {a log that cannot be written fails with the deck name} -body {
    set folder [ngspice::prepare [file join $scratch log]]
    divider blocked {RESULT r=$r vout=$&vout} {} $folder
    file mkdir [file join $folder blocked.log]
    ngspice::run $folder {{deck blocked.spice}} 1
} -returnCodes error -match glob -result {ngspice: blocked.spice: *}

# Note the jobs of a run that finish in order
proc finishing {job} {
    dict set job then [list lappend ::order [file rootname [dict get $job deck]]]
    return $job
}

# Check the usage of the last run: starts, decks, busy against the deck times, idle against the wall
proc usage_checks {} {
    set usage [ngspice::usage]
    puts "  wall [dict get $usage wall] s, busy [dict get $usage busy] s, idle [dict get $usage idle] s"
    set sum 0.0
    dict for {deck seconds} [dict get $usage decks] {
        set sum [expr {$sum + $seconds}]
    }
    set busy [dict get $usage busy]
    set idle [dict get $usage idle]
    list [dict get $usage starts] [dict size [dict get $usage decks]] \
        [expr {$busy > 0 && abs($busy - $sum) <= 0.03 * $busy}] \
        [expr {$idle >= 0 && abs($idle - ([dict get $usage limit] * [dict get $usage wall] - $busy)) < 0.002}]
}

# Tell whether a deck's log holds a result line
proc logged {name folder} {
    return [regexp -line {^RESULT} [viewFile $name.log $folder]]
}

test ngspice-3.6 {with a long deck first the short decks finish before it} -body {
    set folder [ngspice::prepare [file join $scratch long_first]]
    set jobs [list [finishing [dict create deck [transient slow $folder] count 1]]]
    foreach name {short_one short_two short_three} {
        lappend jobs [finishing [dict create deck [divider $name {RESULT r=$r vout=$&vout} {} $folder] count 3]]
    }
    set order {}
    set results [ngspice::run $folder $jobs 2]
    list [lsort [dict keys $results]] $order [usage_checks]
} -result {{short_one.spice short_three.spice short_two.spice slow.spice} {short_one short_two short_three slow} {4 4 1 1}}

test ngspice-3.7 {with a long deck last every deck finishes} -body {
    set folder [ngspice::prepare [file join $scratch long_last]]
    set jobs {}
    foreach name {short_one short_two short_three} {
        lappend jobs [finishing [dict create deck [divider $name {RESULT r=$r vout=$&vout} {} $folder] count 3]]
    }
    lappend jobs [finishing [dict create deck [transient slow $folder] count 1]]
    set order {}
    set results [ngspice::run $folder $jobs 2]
    list [clean_decks $results] [lindex $order end] [usage_checks]
} -result {{short_one.spice short_three.spice short_two.spice} slow {4 4 1 1}}

# groups
test ngspice-4.1 {a failing deck stops its group while the other group's decks finish} -body {
    set folder [ngspice::prepare [file join $scratch groups]]
    divider stray {RESULT r=$r vout=$&vout} {} $folder
    set jobs [list \
        [finishing [dict create deck [transient steady $folder] count 1 group good]] \
        [finishing [dict create deck [divider mangled {RESULT r=$r vout $&vout} {} $folder] group bad]] \
        [dict create deck [divider helper {RESULT r=$r vout=$&vout} {} $folder] count 3 group good \
            then {ngspice::add {deck stray.spice count 3 group bad}}] \
        [dict create deck [divider spare {RESULT r=$r vout=$&vout} {} $folder] count 3 group bad]]
    set order {}
    set results [ngspice::run $folder $jobs 2]
    list [lsort [dict keys $results]] $order [ngspice::failed] \
        [ngspice::group_failed bad] [ngspice::group_failed good] \
        [file exists [file join $folder spare.log]] [file exists [file join $folder stray.log]] \
        [dict get [ngspice::usage] starts]
} -result {{helper.spice steady.spice} steady {bad {ngspice: mangled.spice: garbled token 'vout' in the result line}} 1 0 0 0 3}

test ngspice-4.2 {a failing deck kills the running decks of its group} -body {
    set folder [ngspice::prepare [file join $scratch kill]]
    set jobs [list \
        [finishing [dict create deck [transient doomed $folder] count 1 group bad]] \
        [dict create deck [divider mangled {RESULT r=$r vout $&vout} {} $folder] group bad] \
        [finishing [dict create deck [divider fine {RESULT r=$r vout=$&vout} {} $folder] count 3 group good]]]
    set order {}
    set results [ngspice::run $folder $jobs 3]
    list [dict keys $results] $order [logged doomed $folder] [dict keys [ngspice::failed]] \
        [lsort [dict keys [dict get [ngspice::usage] decks]]]
} -result {fine.spice fine 0 bad {doomed.spice fine.spice mangled.spice}}

test ngspice-4.3 {a missing deck and a short count fail only their groups, and the short deck's then does not run} -body {
    set folder [ngspice::prepare [file join $scratch missing]]
    set jobs [list \
        [dict create deck absent.spice group lost] \
        [finishing [dict create deck [divider counted {RESULT r=$r vout=$&vout} {} $folder] count 4 group short]] \
        [finishing [dict create deck [divider fine {RESULT r=$r vout=$&vout} {} $folder] count 3 group good]]]
    set order {}
    set results [ngspice::run $folder $jobs 1]
    list [clean_decks $results] $order [ngspice::failed] [dict get [ngspice::usage] starts]
} -result {fine.spice fine {lost {ngspice: absent.spice: no such deck} short {ngspice: counted.spice: 3 of 4 results reported}} 2}

test ngspice-4.4 {a failing deck without a group stops the run and the group decks beside it} -body {
    set folder [ngspice::prepare [file join $scratch ungrouped]]
    set jobs [list \
        [finishing [dict create deck [transient beside $folder] count 1 group good]] \
        [dict create deck [divider mangled {RESULT r=$r vout $&vout} {} $folder]]]
    set order {}
    set code [catch {ngspice::run $folder $jobs 2} message]
    list $code $message $order [logged beside $folder] [ngspice::failed] [dict get [ngspice::usage] starts]
} -result {1 {ngspice: mangled.spice: garbled token 'vout' in the result line} {} 0 {} 2}

test ngspice-4.5 {a clean run has no failed groups, after a run that had one} -body {
    set folder [ngspice::prepare [file join $scratch reset]]
    set jobs [list \
        [dict create deck [divider mangled {RESULT r=$r vout $&vout} {} $folder] group bad] \
        [dict create deck [divider fine {RESULT r=$r vout=$&vout} {} $folder] count 3 group good]]
    ngspice::run $folder $jobs 1
    set before [ngspice::group_failed bad]
    set results [ngspice::run $folder [lrange $jobs 1 end] 1]
    list $before [clean_decks $results] [ngspice::failed] [ngspice::group_failed bad]
} -result {1 fine.spice {} 0}

test ngspice-4.6 {a non-zero exit and a failed measure fail only their groups} -body {
    set folder [ngspice::prepare [file join $scratch exits]]
    set jobs [list \
        [dict create deck [divider quit {RESULT r=$r vout=$&vout} {"quit 3"} $folder] count 3 group exits] \
        [dict create deck [crossing never {0.5 5} $folder] count 2 group measures] \
        [dict create deck [divider fine {RESULT r=$r vout=$&vout} {} $folder] count 3 group good]]
    set results [ngspice::run $folder $jobs 2]
    list [dict keys $results] [lsort -stride 2 [ngspice::failed]]
} -result {fine.spice {exits {ngspice: quit.spice: ngspice failed: child process exited abnormally} measures {ngspice: never.spice: measure cross failed}}}

test ngspice-4.7 {a then script reads the records of its own deck, and a deck without records fails} -body {
    set folder [ngspice::prepare [file join $scratch records]]
    set job [dict create deck [divider own {RESULT r=$r vout=$&vout} {} $folder] count 3 \
        then {set ::seen [llength [ngspice::records own.spice]]}]
    set ::seen 0
    ngspice::run $folder [list $job] 1
    list $::seen [catch {ngspice::records absent.spice} message] $message
} -result {3 1 {ngspice: absent.spice has no records}}

cleanupTests
