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
proc crossing {name levels} {
    deck $name {"V1 in 0 PULSE(0 1 1n 1n 1n 5n 20n)" "R1 in out 1k" "C1 out 0 1p"} [list \
        "foreach level $levels" "  tran 0.1n 10n" "  meas tran cross when v(out)=\$level rise=1" \
        "  echo \"RESULT level=\$level cross=\$&cross\"" end]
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

# The log is opened after ngspice starts and outside the runner's checks.
test ngspice-3.5 {a log that cannot be written fails with the deck name} -body {
    set folder [ngspice::prepare [file join $scratch log]]
    divider blocked {RESULT r=$r vout=$&vout} {} $folder
    file mkdir [file join $folder blocked.log]
    ngspice::run $folder {{deck blocked.spice}} 1
} -returnCodes error -match glob -result {ngspice: blocked.spice: *}

cleanupTests
