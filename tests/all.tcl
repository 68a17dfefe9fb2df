# Test suite runner

package require tcltest

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -verbose pe {*}$argv

# Add each file's counts before tcltest clears them
array set total {Passed 0 Failed 0 Skipped 0}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    foreach kind {Passed Failed Skipped} {
        incr ::total($kind) $numTests($kind)
    }
}

# pick the test files
set files {}
foreach path [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file tail $path]
    set wanted 0
    foreach pattern [tcltest::configure -file] {
        if {[string match $pattern $name]} {
            set wanted 1
        }
    }
    foreach pattern [tcltest::configure -notfile] {
        if {[string match $pattern $name]} {
            set wanted 0
        }
    }
    if {$wanted} {
        lappend files $path
    }
}

# run them in this interpreter
# Source one file in the global scope; the file's own globals cannot reach this path
proc run_file {path} {
    puts "== [file tail $path]"
    set failed [catch {uplevel #0 [list source -encoding utf-8 $path]} message]
    if {$failed} {
        puts "[file tail $path]: cannot source: $message"
    }

    # Count a file that stopped early or never cleaned up.
    if {$tcltest::numTests(Total) > 0} {
        set runner [info script]
        info script $path
        tcltest::cleanupTests
        info script $runner
    }
    return $failed
}

set broken 0
foreach file $files {
    incr broken [run_file $file]
}

# report the totals
set summary "$total(Passed) passed, $total(Failed) failed"
if {$total(Skipped) > 0} {
    append summary ", $total(Skipped) skipped"
}
if {$broken > 0} {
    puts "$broken of [llength $files] test files could not be sourced"
}
puts $summary
exit [expr {$total(Failed) > 0 || $broken > 0}]
