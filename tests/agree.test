# Liberty agreement tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char agree.tcl]
set scratch [makeDirectory agree_scratch]

# axes of the small cases, ns and pF
set agree_slews {0.01 0.1 1}
set agree_loads {0.001 0.01 0.1}

# Fill a table from a surface over two axes
proc agree_surface {slews loads base per_ns per_pf {per_both 0}} {
    set rows {}
    foreach slew $slews {
        set row {}
        foreach load $loads {
            lappend row [expr {$base + $per_ns * $slew + $per_pf * $load + $per_both * $slew * $load}]
        }
        lappend rows $row
    }
    return $rows
}

# Default tables of the small cases
proc agree_tables {slews loads} {
    return [dict create \
        cell_rise [agree_surface $slews $loads 0.02 0.1 2] \
        cell_fall [agree_surface $slews $loads 0.025 0.12 2.2] \
        rise_transition [agree_surface $slews $loads 0.01 0.3 4] \
        fall_transition [agree_surface $slews $loads 0.008 0.25 3.5] \
        rise_power [agree_surface $slews $loads 0.04 0.01 0.05] \
        fall_power [agree_surface $slews $loads -0.012 0.004 0.02]]
}

# Write one table group
proc agree_table {name slews loads rows} {
    set indent [string repeat " " 16]
    set values [lmap row $rows {string cat \" [join $row ", "] \"}]
    return [join [list "$indent$name (table_3_3) \{" \
        "$indent    index_1 (\"[join $slews {, }]\") ;" \
        "$indent    index_2 (\"[join $loads {, }]\") ;" \
        "$indent    values ([join $values {, }]) ;" \
        "$indent\}"] \n]
}

# Write a small case from the template into the scratch folder
#
# Options: -time_unit, -cells (each a copy of the template's cell), -slews, -loads,
# -tables (a dict of rows that replace the defaults) and -drop (tables left out).
proc agree_library {name args} {
    set options [dict merge [dict create -time_unit 1ns -cells zr_test -slews $::agree_slews \
        -loads $::agree_loads -tables {} -drop {}] $args]
    set slews [dict get $options -slews]
    set loads [dict get $options -loads]
    set tables [dict merge [agree_tables $slews $loads] [dict get $options -tables]]
    set timing {}
    set power {}
    dict for {table rows} $tables {
        if {$table in [dict get $options -drop]} {
            continue
        }
        set text [agree_table $table $slews $loads $rows]
        if {[string match *_power $table]} {
            lappend power $text
        } else {
            lappend timing $text
        }
    }

    # one copy of the cell for each name
    set channel [open [file join $::root tests cases agree template.lib] r]
    set template [read $channel]
    close $channel
    if {![regexp {^(.*?\n)(    cell \(@CELL@\).*\n    \}\n)(\}\s*)$} $template -> head cell tail]} {
        error "the agree template has no cell group"
    }
    set cell [string map [list @TIMING@ [join $timing \n] @POWER@ [join $power \n]] $cell]
    set text [string map [list @TIME_UNIT@ [dict get $options -time_unit]] $head]
    foreach cell_name [dict get $options -cells] {
        append text [string map [list @CELL@ $cell_name] $cell]
    }
    append text $tail
    return [makeFile $text $name.lib $::scratch]
}

# Default rows of one table with one point moved by an amount
proc agree_moved {table moves} {
    set rows [dict get [agree_tables $::agree_slews $::agree_loads] $table]
    foreach {row column step} $moves {
        lset rows $row $column [expr {[lindex $rows $row $column] + $step}]
    }
    return $rows
}

# Compare a reference and a candidate written from options
proc agree_case {name reference candidate} {
    set reference_path [agree_library ${name}_reference {*}$reference]
    set candidate_path [agree_library ${name}_candidate {*}$candidate]
    return [liberty_agree::pair $reference_path $candidate_path]
}

# Count the points past the bar and give the last line
proc agree_verdict {result} {
    set lines [liberty_agree::lines [list $result]]
    return [list [liberty_agree::failed [list $result]] [lindex $lines end]]
}

# Lines of a result that match a pattern
proc agree_matching {result pattern} {
    return [lsearch -all -inline -glob [liberty_agree::lines [list $result]] $pattern]
}

# Run the command line and give its status and last line
proc agree_command {args} {
    set status 0
    if {[catch {exec tclsh [file join $::root char agree.tcl] {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    set lines [lsearch -all -inline -not [split $output \n] "child process exited abnormally"]
    return [list $status [lindex $lines end]]
}

# bars of delay and energy
test bar-1.1 {a delay 0.5 ps off passes where 1% is less than 0.5 ps} -body {
    set reference [list -tables [list cell_rise [agree_surface $agree_slews $agree_loads 0.02 0 0]]]
    set candidate [list -tables [list cell_rise [agree_surface $agree_slews $agree_loads 0.0205 0 0]]]
    agree_verdict [agree_case half_ps $reference $candidate]
} -result {0 {agree: 54 points, 0 past the bar}}

test bar-1.2 {a delay 0.51 ps off fails where 1% is less than 0.5 ps} -body {
    set reference [list -tables [list cell_rise [agree_surface $agree_slews $agree_loads 0.02 0 0]]]
    set candidate [list -tables [list cell_rise [agree_surface $agree_slews $agree_loads 0.02051 0 0]]]
    set result [agree_case past_half_ps $reference $candidate]
    list [agree_verdict $result] [lindex [agree_matching $result "agree: delay *"] 0]
} -match glob -result {{1 {agree: 54 points, 9 past the bar}} {agree: delay 1.02 of the bar: */past_half_ps_candidate.lib zr_test A to Y cell_rise at 0.01 ns, 0.001 pF: reference 0.02 ns, candidate 0.02051 ns (0.51 ps, 2.55%)}}

test bar-1.3 {a delay 1% off passes where 1% is more than 0.5 ps} -body {
    set reference [list -tables [list cell_fall [agree_surface $agree_slews $agree_loads 0.2 0 0]]]
    set candidate [list -tables [list cell_fall [agree_surface $agree_slews $agree_loads 0.202 0 0]]]
    agree_verdict [agree_case one_percent $reference $candidate]
} -result {0 {agree: 54 points, 0 past the bar}}

test bar-1.4 {a delay 1.01% off fails where 1% is more than 0.5 ps} -body {
    set reference [list -tables [list cell_fall [agree_surface $agree_slews $agree_loads 0.2 0 0]]]
    set candidate [list -tables [list cell_fall [agree_surface $agree_slews $agree_loads 0.20202 0 0]]]
    set result [agree_case past_one_percent $reference $candidate]
    list [agree_verdict $result] [lindex [agree_matching $result "agree: delay *"] 0]
} -match glob -result {{1 {agree: 54 points, 9 past the bar}} {agree: delay 1.01 of the bar: * cell_fall at 0.01 ns, 0.001 pF: reference 0.2 ns, candidate 0.20202 ns (2.02 ps, 1.01%)}}

test bar-1.5 {a slew keeps the delay's bar} -body {
    set reference [list -tables [list fall_transition [agree_surface $agree_slews $agree_loads 0.02 0 0]]]
    set passing [list -tables [list fall_transition [agree_surface $agree_slews $agree_loads 0.0195 0 0]]]
    set failing [list -tables [list fall_transition [agree_surface $agree_slews $agree_loads 0.01949 0 0]]]
    list [agree_verdict [agree_case slew_pass $reference $passing]] \
        [agree_verdict [agree_case slew_fail $reference $failing]]
} -result {{0 {agree: 54 points, 0 past the bar}} {1 {agree: 54 points, 9 past the bar}}}

test bar-1.6 {an energy 1% off passes, rising or falling} -body {
    set reference [list -tables [list rise_power [agree_surface $agree_slews $agree_loads 0.04 0 0] \
        fall_power [agree_surface $agree_slews $agree_loads -0.0001 0 0]]]
    set candidate [list -tables [list rise_power [agree_surface $agree_slews $agree_loads 0.0404 0 0] \
        fall_power [agree_surface $agree_slews $agree_loads -0.000099 0 0]]]
    agree_verdict [agree_case energy_pass $reference $candidate]
} -result {0 {agree: 54 points, 0 past the bar}}

test bar-1.7 {an energy 1.01% off fails} -body {
    set reference [list -tables [list rise_power [agree_surface $agree_slews $agree_loads 0.04 0 0]]]
    set candidate [list -tables [list rise_power [agree_surface $agree_slews $agree_loads 0.040404 0 0]]]
    set result [agree_case energy_fail $reference $candidate]
    list [agree_verdict $result] [lindex [agree_matching $result "agree: energy *"] 0]
} -match glob -result {{1 {agree: 54 points, 9 past the bar}} {agree: energy 1.01 of the bar: * rise_power at 0.01 ns, 0.001 pF: reference 0.04 pJ, candidate 0.040404 pJ (0.404 fJ, 1.01%)}}

test bar-1.8 {a small energy has no floor under its bar} -body {
    set reference [list -tables [list fall_power [agree_surface $agree_slews $agree_loads -0.0001 0 0]]]
    set candidate [list -tables [list fall_power [agree_surface $agree_slews $agree_loads -0.0000989 0 0]]]
    set result [agree_case small_energy $reference $candidate]
    list [agree_verdict $result] [lindex [agree_matching $result "agree: energy *"] 0]
} -match glob -result {{1 {agree: 54 points, 9 past the bar}} {agree: energy 1.10 of the bar: * fall_power at 0.01 ns, 0.001 pF: reference -0.0001 pJ, candidate -9.89e-05 pJ (0.0011 fJ, 1.10%)}}

test bar-1.9 {every point past the bar gets its line} -body {
    set candidate [list -tables [list cell_rise [agree_moved cell_rise {0 2 0.005 2 0 -0.005}]]]
    set result [agree_case two_misses {} $candidate]
    list [agree_verdict $result] [llength [agree_matching $result "agree: delay *"]]
} -result {{1 {agree: 54 points, 2 past the bar}} 2}

# largest difference
test largest-1.1 {the larger share is picked when it comes first} -body {
    set candidate [list -tables [list cell_rise [agree_moved cell_rise {0 0 0.0004 2 2 0.0016}]]]
    set result [agree_case larger_first {} $candidate]
    list [agree_verdict $result] [agree_matching $result "agree: largest delay *"]
} -match glob -result {{0 {agree: 54 points, 0 past the bar}} {{agree: largest delay difference 0.80 of the bar: */larger_first_candidate.lib zr_test A to Y cell_rise at 0.01 ns, 0.001 pF: reference 0.023 ns, candidate 0.0234 ns (0.4 ps, 1.74%)}}}

test largest-1.2 {the larger share is picked when it comes last} -body {
    set candidate [list -tables [list cell_rise [agree_moved cell_rise {0 0 0.0002 2 2 0.0024}]]]
    set result [agree_case larger_last {} $candidate]
    agree_matching $result "agree: largest delay *"
} -match glob -result {{agree: largest delay difference 0.75 of the bar: * cell_rise at 1 ns, 0.1 pF: reference 0.32 ns, candidate 0.3224 ns (2.4 ps, 0.75%)}}

test largest-1.3 {each kind has its own largest line, in its own unit} -body {
    set candidate [list -tables [list rise_transition [agree_moved rise_transition {1 1 -0.00048}] \
        fall_power [agree_moved fall_power {2 0 0.00005}]]]
    set result [agree_case kinds {} $candidate]
    agree_matching $result "agree: largest *"
} -match glob -result {{agree: largest delay difference 0.00 of the bar: *} {agree: largest slew difference 0.60 of the bar: * rise_transition at 0.1 ns, 0.01 pF: reference 0.08 ns, candidate 0.07952 ns (-0.48 ps, -0.60%)} {agree: largest energy difference 0.63 of the bar: * fall_power at 1 ns, 0.001 pF: reference -0.00798 pJ, candidate -0.00793 pJ (0.05 fJ, 0.63%)}}

# grids that differ
test grid-1.1 {a bilinear candidate on another grid agrees to rounding} -body {
    set slews {0.01 0.05 0.2 0.6 1}
    set loads {0.001 0.005 0.02 0.06 0.1}
    set reference [list -tables [list cell_rise [agree_surface $agree_slews $agree_loads 0.02 0.1 2 3]]]
    set candidate [list -slews $slews -loads $loads -tables [list cell_rise [agree_surface $slews $loads 0.02 0.1 2 3]]]
    set result [agree_case finer $reference $candidate]
    set worst 0
    foreach point [dict get $result points] {
        set worst [expr {max($worst, abs([dict get $point difference]))}]
    }
    list [agree_verdict $result] [expr {$worst < 1e-12}]
} -result {{0 {agree: 54 points, 0 past the bar}} 1}

test grid-1.2 {a reference point between candidate points takes the bilinear value} -body {
    set reference [list -tables [list cell_rise [agree_surface $agree_slews $agree_loads 0.02 0.1 2]]]
    set candidate [list -slews {0.01 1} -loads {0.001 0.1} -tables [list cell_rise {{0.021 0.221} {0.121 0.521}}]]
    set result [agree_case coarse $reference $candidate]
    foreach point [dict get $result points] {
        if {[dict get $point table] eq "cell_rise" && [dict get $point slew] == 0.1 && [dict get $point load] == 0.01} {
            set found [dict get $point candidate]
        }
    }
    set s [expr {0.09 / 0.99}]
    set t [expr {0.009 / 0.099}]
    set expected [expr {(1 - $s) * (1 - $t) * 0.021 + (1 - $s) * $t * 0.221 + $s * (1 - $t) * 0.121 + $s * $t * 0.521}]
    expr {abs($found - $expected) < 1e-12}
} -result 1

test grid-1.3 {a reference point outside the candidate's axes fails} -body {
    set candidate [list -loads {0.001 0.01 0.05}]
    set result [agree_case outside {} $candidate]
    list [agree_verdict $result] [llength [agree_matching $result "agree: * point outside *"]] \
        [lindex [agree_matching $result "agree: * point outside *"] 0]
} -match glob -result {{1 {agree: 54 points, 18 past the bar}} 18 {agree: delay point outside the candidate's axes: */outside_candidate.lib zr_test A to Y cell_rise at 0.01 ns, 0.1 pF: reference 0.221 ns; the candidate's axes run 0.01 to 1 ns and 0.001 to 0.05 pF}}

test grid-1.4 {an axis end a few units off in the sixth figure is taken as the end} -body {
    set candidate [list -slews {0.00999995 0.1 1} -loads {0.001 0.01 0.0999995}]
    agree_verdict [agree_case last_digit {} $candidate]
} -result {0 {agree: 54 points, 0 past the bar}}

# broken inputs and missing parts
test broken-1.1 {a missing candidate file fails naming it} -body {
    liberty_agree::pair [agree_library missing_reference] [file join $scratch none.lib]
} -returnCodes error -match glob -result {agree: cannot read */agree_scratch/none.lib}

test broken-1.2 {a garbled file fails naming it and its line} -body {
    liberty_agree::pair [agree_library garbled_reference] [file join $root tests cases agree garbled.lib]
} -returnCodes error -match glob -result {agree: */tests/cases/agree/garbled.lib:10: expected ';', found '\}'}

test broken-1.3 {a garbled reference is named, not the candidate read after it} -body {
    liberty_agree::pair [file join $root tests cases agree garbled.lib] [agree_library garbled_candidate]
} -returnCodes error -match glob -result {agree: */tests/cases/agree/garbled.lib:10: *}

test broken-1.4 {a table with a short row fails naming the file} -body {
    set rows [agree_tables $agree_slews $agree_loads]
    set short [lreplace [dict get $rows cell_fall] 1 1 {0.1 0.2}]
    agree_case short_row {} [list -tables [list cell_fall $short]]
} -returnCodes error -match glob -result {agree: */short_row_candidate.lib:*: a row of cell_fall has 2 values for 3 index_2 points}

test broken-1.5 {a missing cell fails naming it, and the candidate's own cell is a note} -body {
    set result [agree_case missing_cell {} {-cells zr_other}]
    list [agree_verdict $result] [agree_matching $result "agree: *lib*"]
} -match glob -result {{1 {agree: 0 points, 0 past the bar}} {{agree: */missing_cell_candidate.lib lacks cell zr_test} {agree: note: */missing_cell_candidate.lib has cell zr_other, which */missing_cell_reference.lib lacks}}}

test broken-1.6 {a cell only in the candidate is a note and does not fail} -body {
    set result [agree_case extra_cell {} {-cells {zr_test zr_other}}]
    list [agree_verdict $result] [agree_matching $result "agree: note:*"]
} -match glob -result {{0 {agree: 54 points, 0 past the bar}} {{agree: note: */extra_cell_candidate.lib has cell zr_other, which */extra_cell_reference.lib lacks}}}

test broken-1.7 {a missing table fails naming it} -body {
    set result [agree_case missing_table {} {-drop cell_fall}]
    list [agree_verdict $result] [agree_matching $result "agree: *lacks*"] [agree_matching $result "*missing"]
} -match glob -result {{1 {agree: 45 points, 0 past the bar}} {{agree: */missing_table_candidate.lib lacks cell_fall of zr_test A to Y}} {{agree: 1 part of the reference missing}}}

test broken-1.8 {a time unit other than 1ns fails naming it} -body {
    agree_case picoseconds {} {-time_unit 1ps}
} -returnCodes error -match glob -result {agree: */picoseconds_candidate.lib: time_unit is "1ps", not "1ns"}

test broken-1.9 {no point to compare fails} -body {
    set empty [agree_library empty -cells {}]
    set result [liberty_agree::pair $empty $empty]
    list [liberty_agree::failed [list $result]] [liberty_agree::lines [list $result]]
} -result {1 {{agree: no delay points} {agree: no slew points} {agree: no energy points} {agree: the references hold no table point to compare} {agree: 0 points, 0 past the bar}}}

test broken-1.10 {a value that is not a finite number fails naming the file} -body {
    set rows [lreplace [agree_moved cell_rise {}] 1 1 {0.03 0.04 Inf}]
    agree_case not_finite {} [list -tables [list cell_rise $rows]]
} -returnCodes error -match glob -result {agree: */not_finite_candidate.lib: zr_test A to Y cell_rise holds Inf}

test broken-1.11 {an axis that does not rise fails naming the file} -body {
    agree_case falling {} {-slews {0.01 1 0.1}}
} -returnCodes error -match glob -result {agree: */falling_candidate.lib: zr_test A to Y cell_rise: index_1 does not rise at 0.1}

# command line
test command-1.1 {a missing file exits 1 naming it} -body {
    agree_command [agree_library command_reference] [file join $scratch none.lib]
} -match glob -result {1 {agree: cannot read */none.lib}}

test command-1.2 {an odd count of files exits 1} -body {
    agree_command [agree_library command_reference]
} -match glob -result {1 {agree: usage: *}}

test command-1.3 {a point past the bar exits 1} -body {
    set candidate [list -tables [list cell_rise [agree_moved cell_rise {1 1 0.001}]]]
    agree_command [agree_library command_reference] [agree_library command_candidate {*}$candidate]
} -result {1 {agree: 54 points, 1 past the bar}}

test committed-1.1 {the committed Liberty files agree with themselves} -body {
    set typical [file join $root lib zora_tt_025C_1v80.lib]
    set slow [file join $root lib zora_ss_100C_1v60.lib]
    agree_command $typical $typical $slow $slow
} -result {0 {agree: 4992 points, 0 past the bar}}

cleanupTests
