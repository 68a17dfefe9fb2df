# Transient study deck tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study decks.tcl]
source [file join $root tcl ngspice.tcl]
set scratch [makeDirectory study_scratch]
spec::load

# Read a deck into its lines
proc deck_lines {name} {
    set channel [open [file join $::root study $name] r]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# Instances as {name input output cell}, for cells with the ports A VGND VNB VPB VPWR Y
proc instances {lines} {
    set result {}
    foreach line $lines {
        if {[regexp {^X(\S+)\s+(\S+)\s+0\s+0\s+vpwr\s+vpwr\s+(\S+)\s+(\S+)\s*$} $line -> name input output cell]} {
            lappend result [list $name $input $output $cell]
        }
    }
    return $result
}

# Width at half height of a PULSE with equal edges, ps
proc pulse_width {rise flat} {
    return [expr {[string trimright $rise p] + [string trimright $flat p]}]
}

set chain [deck_lines set_chain.sp]
set cells [instances $chain]
puts "study.test: set_chain.sp holds [llength $cells] zr_inv_4 instances"

test study-1.1 {every instance of the chain is zr_inv_4} -body {
    lsort -unique [lmap cell $cells {lindex $cell 3}]
} -result zr_inv_4

test study-1.2 {the chain has as many stages as the spec, each driven by the node before it} -body {
    set stages [lmap cell $cells {expr {[string match stage* [lindex $cell 0]] ? [lrange $cell 1 2] : [continue]}}]
    set expected {}
    for {set stage 1} {$stage <= [spec::var chain_stages]} {incr stage} {
        lappend expected [list n[expr {$stage - 1}] n$stage]
    }
    expr {$stages eq $expected}
} -result 1

test study-1.3 {a driver zr_inv_4 takes the ideal source} -body {
    lmap cell $cells {expr {[lindex $cell 0] eq "driver" ? [lrange $cell 1 2] : [continue]}}
} -result {{in n0}}

test study-1.4 {every node from n0 to the output drives the spec's fanout} -body {
    set counts {}
    for {set node 0} {$node <= [spec::var chain_stages]} {incr node} {
        set count 0
        foreach cell $cells {
            if {[lindex $cell 1] eq "n$node"} {
                incr count
            }
        }
        lappend counts $count
    }
    lsort -unique $counts
} -result [spec::var chain_fanout]

test study-1.5 {the edges are 5 ns apart at half height} -body {
    set line [lsearch -inline -regexp $chain {^Vin }]
    regexp {PULSE\(0 \{vdd\} (\S+) (\S+) (\S+) (\S+) } $line -> delay rise fall flat
    list [expr {$rise eq $fall}] [pulse_width $rise $flat]
} -result {1 5000}

test study-1.6 {the pulse has the spec's width at half height} -body {
    set line [lsearch -inline -regexp $chain {^alter @vin\[pulse\]}]
    regexp {\[ 0 \S+ (\S+) (\S+) (\S+) (\S+) } $line -> delay rise fall flat
    list [expr {$rise eq $fall}] [expr {[pulse_width $rise $flat] == [spec::var chain_pulse_ps]}]
} -result {1 1}

test study-1.7 {the distortion is taken against the spec's pulse width} -body {
    regexp {pulse_width_ps - (\d+)} [join $chain \n] -> width
    expr {$width == [spec::var chain_pulse_ps]}
} -result 1

test study-1.8 {each transient writes its raw file} -body {
    lmap line $chain {expr {[regexp {^write (\S+\.raw)} $line -> name] ? $name : [continue]}}
} -result {set_chain_edges.raw set_chain_pulse.raw}

# generated decks and rows
puts "study.test: writing the study decks into the scratch folder"
study::write_all [file join $scratch decks] [file join $scratch study.toml]

# Text of a file
proc text_of {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Decks and rows in FOLDER and CONFIG that differ from, or are missing beside, the ones the writer made
proc stale {folder config} {
    set stale {}
    foreach path [lsort [glob -directory [file join $::scratch decks] *.sp]] {
        set other [file join $folder [file tail $path]]
        if {![file isfile $other] || [text_of $path] ne [text_of $other]} {
            lappend stale [file tail $path]
        }
    }
    if {[text_of [file join $::scratch study.toml]] ne [text_of $config]} {
        lappend stale study.toml
    }
    return $stale
}

test study-2.1 {the committed decks and rows are the ones the writer makes} -body {
    stale [file join $root study] [file join $root signoff study.toml]
} -result {}

test study-2.1.1 {a changed noise deck, a changed strike deck, changed rows and a missing deck are stale} -body {
    set folder [file join $scratch committed]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob -directory [file join $root study] set_*.sp] {
        file copy $path $folder
    }
    file copy [file join $root signoff study.toml] $folder
    foreach {name old new} {
        set_noise.sp "tran 10p" "tran 1p"
        set_strike_n4_1.sp "alterparam charge_fc = 150" "alterparam charge_fc = 151"
        study.toml "max = 0.5" "max = 1"
    } {
        set path [file join $folder $name]
        set text [text_of $path]
        set channel [open $path w]
        puts -nonewline $channel [string map [list $old $new] $text]
        close $channel
    }
    file delete [file join $folder set_strike_n2_0.sp]
    stale $folder [file join $folder study.toml]
} -result {set_noise.sp set_strike_n2_0.sp set_strike_n4_1.sp study.toml}

test study-2.2 {a high node takes the strike on its nfet drain and a low node on its pfet drain} -body {
    list [study::struck_device 2 0] [study::struck_device 1 0] [study::struck_device 2 1] [study::struck_device 1 1] \
        [study::struck_device 4 0] [study::struck_device 3 0]
} -result {nfet pfet pfet nfet nfet pfet}

test study-2.3 {the strike runs from the node to ground on a high node and from the supply on a low one} -body {
    lmap name {set_strike_n2_0 set_strike_n2_1} {
        lindex [regexp -inline -line {^Bstrike (\S+ \S+) I} [text_of [file join $root study $name.sp]]] 1
    }
} -result {{strike 0} {vpwr strike}}

test study-2.4 {every strike deck holds the chain of set_chain.sp and holds its input at the state} -body {
    set chain_cells [lsort [instances [deck_lines set_chain.sp]]]
    set outcome {}
    foreach path [lsort [glob -directory [file join $root study] set_strike_*.sp]] {
        set lines [split [text_of $path] \n]
        regexp {_(\d)\.sp$} $path -> state
        set held [lsearch -inline -regexp $lines {^Vin }]
        lappend outcome [expr {[lsort [instances $lines]] eq $chain_cells}] \
            [expr {$held eq [expr {$state ? "Vin in 0 DC {vdd}" : "Vin in 0 DC 0"}]}]
    }
    lsort -unique $outcome
} -result 1

test study-2.5 {a strike deck runs every spec charge, a fixed count of bisection steps and each multiple} -body {
    set written [regexp -all -inline -line {^write (\S+)\.raw} [text_of [file join $root study set_strike_n3_1.sp]]]
    set files [lmap {line name} $written {set name}]
    set settings [study::settings [file join $root signoff zora.toml]]
    set expected [lmap charge [spec::var strike_charges_fc] {string cat strike_ [study::charge_label $charge]}]
    for {set step 1} {$step <= [dict get $settings strike_bisect_steps]} {incr step} {
        lappend expected [format bisect_b%02d $step]
    }
    foreach multiple [dict get $settings strike_multiples] {
        lappend expected past_[study::multiple_label $multiple]
    }
    list [llength $files] [expr {$files eq $expected}]
} -result {31 1}

test study-2.6 {the bisection starts from the configured range} -body {
    set text [text_of [file join $root study set_strike_n1_0.sp]]
    list [regexp -line {^set low = 0$} $text] [regexp -line {^set high = 2000$} $text]
} -result {1 1}

test study-2.7 {each noise width runs first at full height and then a fixed count of bisection steps} -body {
    set text [text_of [file join $root study set_noise.sp]]
    set settings [study::settings [file join $root signoff zora.toml]]
    set files [lmap {line name} [regexp -all -inline -line {^\s*write (noise_\S+)\.raw } $text] {set name}]
    set expected {}
    foreach width [study::noise_widths $settings] {
        lappend expected noise_[study::width_label $width]_full
        for {set step 1} {$step <= [dict get $settings noise_bisect_steps]} {incr step} {
            lappend expected noise_[study::width_label $width]_[format b%02d $step]
        }
    }
    list [llength $files] [expr {$files eq $expected}] [dict get $settings noise_bisect_steps] \
        [regexp -all -line {^let height_w\d+_full = \$supply$} $text] \
        [regexp -all -line {^  let height_(w\d+_b\d\d) = share_\1 \* \$supply$} $text] \
        [regexp -all -line {^  let share_(w\d+_b\d\d) = \(\$low \+ \$high\) / 2$} $text] \
        [regexp -all -line {^  set low = 0\n  set high = 1$} $text]
} -result {104 1 7 13 91 91 13}

test study-2.7.1 {an unreached width prints its flag alone, and a reached one its least height, the bracket's top} -body {
    set text [text_of [file join $root study set_noise.sp]]
    list [regexp -all -line {^  let unreached_(w\d+) = 1\n  print unreached_\1\nend$} $text] \
        [regexp -all -line {^  let least_height_(w\d+) = \$high\n  let unreached_\1 = 0\n  print least_height_\1 unreached_\1$} $text] \
        [regexp -all -line {^\s*print .*least_height} $text]
} -result {13 13 13}

test study-2.9 {each noise pulse has its width at half height and a run that stops 800 ps after it, at a 10 ps step} -body {
    set text [text_of [file join $root study set_noise.sp]]
    set runs [regexp -all -inline -line \
        {^\s*alter @vin\[pulse\] = \[ 0 \$&height_w(\d+)_\w+ 0\.1n (\d+)p (\d+)p (\d+)p 10n \]\n\s*tran (\d+)p (\d+)p 0 (\d+)p$} $text]
    set wrong {}
    foreach {line width rise fall flat step stop largest} $runs {
        set width [scan $width %d]
        if {$rise != 5 || $fall != 5 || ($rise + $fall) / 2 + $flat != $width || $stop != 100 + $width + 800
                || $step != 10 || $largest != 10} {
            lappend wrong $line
        }
    }
    list [expr {[llength $runs] / 8}] $wrong
} -result {104 {}}

test study-2.10 {the noise widths are the spec's and the configuration's wider ones} -body {
    study::noise_widths [study::settings [file join $root signoff zora.toml]]
} -result {10 20 30 40 60 80 100 150 200 300 400 600 1000}

# Write a small configuration of study settings into the scratch folder
proc settings_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel "\[vars\]\nstrike_multiples = \[2\]\nstrike_bisect_fc = \[0, 2000\]\nstrike_bisect_steps = 12\n$text"
    close $channel
    return $path
}

test study-2.10.1 {a width in both lists, a missing key and a bisection count of 0 fail} -body {
    set twice [settings_file twice.toml "noise_wide_widths_ps = \[300, 400\]\nnoise_bisect_steps = 7"]
    set none [settings_file none.toml "noise_wide_widths_ps = \[400\]"]
    set zero [settings_file zero.toml "noise_wide_widths_ps = \[400\]\nnoise_bisect_steps = 0"]
    set half [settings_file half.toml "noise_wide_widths_ps = \[400.5\]\nnoise_bisect_steps = 7"]
    lmap command [list [list study::noise_widths [study::settings $twice]] [list study::settings $none] \
            [list study::settings $zero] [list study::noise_widths [study::settings $half]]] {
        catch $command message
        string map [list $::scratch SCRATCH] $message
    }
} -result {{study: a noise width is named twice in noise_widths_ps and noise_wide_widths_ps}\
{study: no noise_bisect_steps in the vars of SCRATCH/none.toml}\
{study: noise_bisect_steps of SCRATCH/zero.toml is 0, not a whole number from 1 to 20}\
{study: noise width 400.5 is not a whole number of ps above 0}}

# The rows of one kind in the generated study rows
proc study_rows {pattern} {
    set rows [dict get [spec::read [file join $::root signoff study.toml]] spec]
    return [lmap row $rows {expr {[regexp $pattern [dict get $row name]] ? $row : [continue]}}]
}

test study-2.11 {each noise width has an unreached row at every corner and a least height row at each corner alone} -body {
    set flags [study_rows {^noise_w\d+_unreached$}]
    set heights [study_rows {^noise_w\d+_(tt|ss)$}]
    set wrong {}
    foreach row $heights {
        regexp {^noise_(w\d+)_(\w+)$} [dict get $row name] -> label corner
        if {[dict get $row figure] ne "set_noise.least_height_$label" || [dict get $row corners] ne [list $corner]
                || ![dict exists $row reason] || ![dict get $row stretch]} {
            lappend wrong [dict get $row name]
        }
    }
    foreach row $flags {
        regexp {^noise_(w\d+)_unreached$} [dict get $row name] -> label
        if {[dict get $row figure] ne "set_noise.unreached_$label" || [dict exists $row corners] || ![dict get $row stretch]} {
            lappend wrong [dict get $row name]
        }
    }
    list [llength $flags] [llength $heights] $wrong
} -result {13 26 {}}

test study-2.12 {the noise reader rows are bounded by goals of one step, 1 % and 0.5 ps} -body {
    set goals [lmap goal [dict get [spec::read [file join $root signoff study.toml]] goal] {
        list [dict get $goal figure] [dict get $goal max]
    }]
    lmap row [study_rows {^reader_noise_}] {
        set name [dict get $row name]
        list $name [dict get $row figure] [dict get $row max] [lindex [lsearch -inline -exact -index 0 $goals spec.$name] 1]
    }
} -result {{reader_noise_height set_noise.reader_height_diff_steps 1 1}\
{reader_noise_input set_noise.reader_input_diff_pct 1 1}\
{reader_noise_input_width set_noise.reader_input_width_diff_ps 0.5 0.5}}

test study-2.8 {a configuration without the study settings fails} -body {
    set path [file join $scratch bare.toml]
    set channel [open $path w]
    puts $channel "\[vars\]\nstrike_multiples = \[2\]\n"
    close $channel
    study::settings $path
} -returnCodes error -result "study: no strike_bisect_fc in the vars of [file join $scratch bare.toml]"

# strike current by hand: Q / C on a plain capacitor
test study-3.1 {the strike current moves a plain 1 pF capacitor by Q / C, down from a high node and up from a low one} -body {
    set folder [file join $scratch hand]
    ngspice::prepare $folder
    set jobs {}
    foreach name {set_strike_n2_0 set_strike_n2_1} {
        set strike [lsearch -inline -regexp [split [text_of [file join $root study $name.sp]] \n] {^Bstrike }]
        set channel [open [file join $folder $name.sp] w]
        puts $channel [join [list "* $name strike current into 1 pF" \
            ".param charge_fc = 100" "Vpwr vpwr 0 DC 1.8" "Vsense n2 strike 0" $strike "Cnode n2 0 1p" \
            ".control" "tran 1p 1.3n 0 1p uic" "meas tran step find v(n2) at=1.3n" \
            "echo \"RESULT step=\$&step\"" ".endc" ".end"] \n]
        close $channel
        lappend jobs [dict create deck $name.sp count 1]
    }
    puts "study.test: running the strike current into a capacitor"
    set results [ngspice::run $folder $jobs]
    set steps {}
    foreach name {set_strike_n2_0 set_strike_n2_1} {
        set step [dict get [lindex [dict get $results $name.sp] 0] step]
        puts "study.test: $name moves 1 pF by [format %.5f $step] V, Q / C is 0.1 V"
        lappend steps [expr {abs(abs($step) - 0.1) < 0.001}] [expr {$step < 0 ? "down" : "up"}]
    }
    set steps
} -result {1 down 1 up}

# Leave no globals behind for the test files that follow in this interpreter
foreach name {chain cells stages expected counts count node cell line delay rise fall flat width stale path
        chain_cells outcome lines state held written files settings step multiple text runs share channel folder
        jobs strike results steps wrong flags heights row label corner goals twice none zero half} {
    unset -nocomplain $name
}
cleanupTests
