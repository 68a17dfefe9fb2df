# Aperture window tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study aperture.tcl]
set cases [file join $root tests cases aperture]
set scratch [makeDirectory aperture_scratch]
spec::load

# Read the RESULT lines of a case file through the deck's record check
proc case_records {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    set records {}
    foreach line [split $text \n] {
        if {[string match RESULT* $line]} {
            lappend records [aperture::record_check [dict create deck $name] [ngspice::parse_line $name $line] {}]
        }
    }
    puts "aperture.test: read [llength $records] records from $name"
    return $records
}

# Pick the records of one search
proc search_records {records search} {
    return [lmap record $records {expr {[dict get $record search] == $search ? $record : [continue]}}]
}

# Copy the records with one field of one run changed
proc edited {records search run args} {
    return [lmap record $records {
        if {[dict get $record search] == $search && [dict get $record run] == $run} {
            dict merge $record $args
        } else {
            set record
        }
    }]
}

# Copy the records without one run
proc without {records search run} {
    return [lmap record $records {
        expr {[dict get $record search] == $search && [dict get $record run] == $run ? [continue] : $record}
    }]
}

# Round the named figures of a result to a tenth of a ps
proc tenths {result keys} {
    return [lmap key $keys {format %.1f [dict get $result $key]}]
}

set base [case_records dfxtp_1_tt.results]
set hand [case_records hand_open.results]
set dfxtp sky130_fd_sc_hd__dfxtp_1

# EQ 2
test aperture-1.1 {a width above the aperture and the same numbers swapped} -body {
    list [aperture::z 300 100 800] [aperture::z 100 300 800]
} -result {0.25 0.0}

test aperture-1.2 {the same at the spec's clock period} -body {
    list [aperture::z 150 40 5000] [aperture::z 40 150 5000]
} -result {0.022 0.0}

test aperture-1.3 {a width equal to the aperture is latched in no period} -body {
    aperture::z 100 100 800
} -result 0.0

test aperture-1.6 {a masked strike has z = 0 even against an aperture below zero} -body {
    list [aperture::z 0 -5.0 5000.0] [aperture::z 10.0 -5.0 5000.0]
} -result {0.0 0.003}

test aperture-1.4 {a negative width fails} -body {
    aperture::z -1 100 800
} -returnCodes error -result {aperture: a glitch width of -1 ps}

test aperture-1.5 {a zero period fails} -body {
    aperture::z 300 100 0
} -returnCodes error -result {aperture: a clock period of 0 ps}

# replay of the dfxtp_1 run at tt
test aperture-2.1 {the copied run gives its setup, hold and clock-to-Q} -body {
    tenths [aperture::results $dfxtp $base] {setup_rise setup_fall hold_rise hold_fall cq_rise cq_fall}
} -result {70.1 112.7 -25.0 -36.4 307.6 310.1}

test aperture-2.2 {hold(rise) never captures at its failing end and ends on its passing end} -body {
    set result [aperture::results $dfxtp $base]
    list [dict get $result hold_rise] [format %.2f [dict get $result hold_rise_bracket]] \
        [lmap key {setup_rise setup_fall hold_rise hold_fall} {dict get $result ${key}_secant}]
} -result {-25.0 6.25 {1 1 0 1}}

test aperture-2.3 {a search built by hand with an open failing end gives its passing end} -body {
    lassign [aperture::replay "hand setup(rise)" setup [search_records $hand 1] 3.0e-10] value low high secant
    list [format %.5f $value] [format %.5f $low] [format %.5f $high] $secant
} -result {0.08750 0.08125 0.08750 0}

test aperture-2.4 {every search of the hand case ends on its passing end} -body {
    set result [aperture::results hand $hand]
    concat [lmap key {setup_rise setup_fall hold_rise hold_fall} {format %.2f [dict get $result $key]}] \
        [lmap key {setup_rise setup_fall hold_rise hold_fall} {dict get $result ${key}_secant}]
} -result {87.50 118.75 -62.50 -25.00 0 0 0 0}

# record check
test aperture-3.1 {a clean record passes unchanged} -body {
    set record [lindex $base 2]
    expr {[aperture::record_check [dict create deck run.sp] $record {}] eq $record}
} -result 1

test aperture-3.2 {an aborted analysis fails} -body {
    aperture::record_check [dict create deck run.sp] [lindex $base 2] {{aborted: Timestep too small}}
} -returnCodes error -result {run.sp: aborted: Timestep too small}

test aperture-3.3 {a failed measure fails} -body {
    aperture::record_check [dict create deck run.sp] [lindex $base 2] {arrival}
} -returnCodes error -result {run.sp: measure arrival failed}

test aperture-3.4 {a record without cq fails} -body {
    aperture::record_check [dict create deck run.sp] [dict remove [lindex $base 2] cq] {}
} -returnCodes error -result {run.sp: no number cq in a result line}

test aperture-3.5 {a garbled number fails} -body {
    aperture::record_check [dict create deck run.sp] [dict replace [lindex $base 2] offset 0.6O] {}
} -returnCodes error -result {run.sp: no number offset in a result line}

# bracket, plan and pass flags
test aperture-4.1 {a hold bracket whose failing end passes fails} -body {
    aperture::results $dfxtp [edited $base 3 2 captured 1 final 0.000213518 cq 3.1E-10 pass 1]
} -returnCodes error -result "aperture: $dfxtp hold(rise): the bracket does not straddle, its failing end -0.4 ns passes"

test aperture-4.2 {a hold bracket whose passing end fails fails} -body {
    aperture::results $dfxtp [edited $base 3 1 captured 0 final 1.80024 cq 0 pass 0]
} -returnCodes error -result "aperture: $dfxtp hold(rise): the bracket does not straddle, its passing end 0.4 ns fails"

test aperture-4.3 {a passing end that captures too late also fails} -body {
    aperture::results $dfxtp [edited $base 4 1 cq 3.5E-10 pass 0]
} -returnCodes error -result "aperture: $dfxtp hold(fall): the bracket does not straddle, its passing end 0.4 ns fails"

test aperture-4.4 {a deck offset away from the plan fails} -body {
    aperture::results $dfxtp [edited $base 2 5 offset 0.10001]
} -returnCodes error -result "aperture: $dfxtp setup(fall): run 5 at 0.10001 ns where the search plans 0.1 ns"

test aperture-4.12 {a run out of its place fails} -body {
    aperture::results $dfxtp [edited $base 2 5 run 6]
} -returnCodes error -result "aperture: $dfxtp setup(fall): run 6 where run 5 comes"

test aperture-4.13 {a last run within six digits of the 10% point takes the deck's pass flag, one further out does not} -body {
    set reference [dict get [lindex $base 0] cq]
    set near [edited $base 1 9 cq [expr {1.1 * $reference * (1 + 2e-6)}] pass 1]
    set far [edited $base 1 9 cq [expr {1.1 * $reference * (1 + 2e-4)}] pass 1]
    list [catch {aperture::results $dfxtp $near}] [catch {aperture::results $dfxtp $far} message] $message
} -result [list 0 1 "aperture: sky130_fd_sc_hd__dfxtp_1 setup(rise): run 9 passes in the deck and not in the replay, or the other way"]

test aperture-4.5 {a secant offset away from the plan fails} -body {
    aperture::results $dfxtp [edited $base 1 9 offset 0.0708]
} -returnCodes error -result "aperture: $dfxtp setup(rise): run 9 at 0.0708 ns where the search plans 0.0707864 ns"

test aperture-4.6 {a pass flag that the replay does not give fails} -body {
    aperture::results $dfxtp [edited $base 1 6 pass 1]
} -returnCodes error -result "aperture: $dfxtp setup(rise): run 6 passes in the deck and not in the replay, or the other way"

test aperture-4.7 {a fail flag on a run that the replay passes fails} -body {
    aperture::results $dfxtp [edited $base 4 7 pass 0]
} -returnCodes error -result "aperture: $dfxtp hold(fall): run 7 passes in the deck and not in the replay, or the other way"

test aperture-4.8 {a search with 8 runs fails} -body {
    aperture::results $dfxtp [without $base 4 9]
} -returnCodes error -result "aperture: $dfxtp hold(fall): 8 runs where a search takes 9"

test aperture-4.9 {no reference runs fail} -body {
    aperture::results $dfxtp [lrange $base 2 end]
} -returnCodes error -result "aperture: $dfxtp: no clock-to-Q of both edges"

test aperture-4.10 {a reference run without a Q edge fails} -body {
    aperture::results $dfxtp [edited $base 0 2 captured 0 cq 0 pass 0]
} -returnCodes error -result "aperture: $dfxtp: no Q fall with a long setup"

test aperture-4.11 {a search replayed without a clock-to-Q fails} -body {
    aperture::replay "$dfxtp setup(rise)" setup [search_records $base 1] 0
} -returnCodes error -result "aperture: $dfxtp setup(rise): no clock-to-Q to push out"

# pairing of the edges
test aperture-5.1 {rising takes setup(rise) and hold(fall), falling takes setup(fall) and hold(rise)} -body {
    set result [aperture::results hand $hand]
    set other [list [expr {[dict get $result setup_rise] + [dict get $result hold_rise]}] \
        [expr {[dict get $result setup_fall] + [dict get $result hold_fall]}]]
    set paired [list [format %.2f [dict get $result rising]] [format %.2f [dict get $result falling]] \
        [lmap value $other {format %.2f $value}]]
    puts "aperture.test: hand case rising [lindex $paired 0] ps, falling [lindex $paired 1] ps,\
the other pairing [join [lindex $paired 2] { and }] ps"
    set paired
} -result {62.50 56.25 {25.00 93.75}}

test aperture-5.2 {the dfxtp_1 apertures} -body {
    tenths [aperture::results $dfxtp $base] {rising falling}
} -result {33.7 87.7}

# kit comparison
test aperture-6.1 {dfxtp_1 against the kit's tt Liberty passes} -body {
    set liberty [aperture::kit_path [list sky130A libs.ref sky130_fd_sc_hd lib \
        sky130_fd_sc_hd__[aperture::corner_tag [spec::corner tt]].lib]]
    puts "aperture.test: reading $dfxtp from [file tail $liberty]"
    set kit [aperture::kit_setup $liberty $dfxtp]
    lassign [aperture::kit_check $dfxtp [aperture::results $dfxtp $base] $kit] apart findings
    list [format %.1f [dict get $kit rise]] [format %.1f [dict get $kit fall]] [format %.1f $apart] $findings
} -result {50.8 103.3 9.1 {}}

test aperture-6.2 {dfxtp_1 with its setup edges swapped fails} -body {
    set result [aperture::results $dfxtp $base]
    set swapped [dict replace $result setup_rise [dict get $result setup_fall] setup_fall [dict get $result setup_rise]]
    lindex [aperture::kit_check $dfxtp $swapped [dict create rise 50.8281 fall 103.3184]] 1
} -result {{setup(fall) 70.1 ps is 32% from the kit's 103.3 ps} {setup(fall) 70.1 ps is not above setup(rise) 112.7 ps}}

test aperture-6.3 {24% from the kit passes on either side} -body {
    set kit [dict create rise 40.0 fall 100.0]
    list [aperture::kit_check cell [dict create setup_rise 50.0 setup_fall 124.0] $kit] \
        [aperture::kit_check cell [dict create setup_rise 50.0 setup_fall 76.0] $kit]
} -result {{24.0 {}} {24.0 {}}}

test aperture-6.4 {26% from the kit fails on either side} -body {
    set kit [dict create rise 40.0 fall 100.0]
    list [aperture::kit_check cell [dict create setup_rise 50.0 setup_fall 126.0] $kit] \
        [aperture::kit_check cell [dict create setup_rise 50.0 setup_fall 74.0] $kit]
} -result {{26.0 {{setup(fall) 126.0 ps is 26% from the kit's 100.0 ps}}}\
 {26.0 {{setup(fall) 74.0 ps is 26% from the kit's 100.0 ps}}}}

test aperture-6.5 {a kit setup(fall) of 0 fails} -body {
    aperture::kit_check cell [dict create setup_rise 50.0 setup_fall 100.0] [dict create rise 40.0 fall 0]
} -returnCodes error -result {aperture: cell: the kit's setup(fall) is 0 ps}

test aperture-6.6 {the kit's setup is read at the first table point of setup_rising} -body {
    aperture::kit_setup [file join $cases dfxtp_2_only.lib] sky130_fd_sc_hd__dfxtp_2
} -result {rise 47.5 fall 98.5}

test aperture-6.7 {a kit Liberty without the cell fails} -body {
    aperture::kit_setup [file join $cases dfxtp_2_only.lib] $dfxtp
} -returnCodes error -result "aperture: $dfxtp: no cell group in [file join $cases dfxtp_2_only.lib]"

test aperture-6.8 {a missing kit Liberty fails} -body {
    aperture::kit_setup [file join $cases nowhere.lib] $dfxtp
} -returnCodes error -result "aperture: cannot read [file join $cases nowhere.lib]"

test aperture-6.9 {the spec's corners name kit Liberty files} -body {
    lmap corner [spec::corners] {
        set tag [aperture::corner_tag $corner]
        set liberty [aperture::kit_path [list sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$tag.lib]]
        list $tag [file isfile $liberty]
    }
} -result {{tt_025C_1v80 1} {ss_100C_1v60 1}}

# The kit spells a temperature below zero with an n, as in sky130_fd_sc_hd__ff_n40C_1v95.lib
test aperture-6.10 {a corner below 0 C names the kit's file} -body {
    aperture::corner_tag [dict create name cold process ff temp -40 vdd 1.95]
} -result ff_n40C_1v95

# missing and garbled inputs
test aperture-7.1 {a missing netlist fails} -body {
    aperture::ports [file join $cases nowhere.spice] stub_dfrbp
} -returnCodes error -result "aperture: stub_dfrbp: cannot read [file join $cases nowhere.spice]"

test aperture-7.2 {a netlist without the cell's subckt fails} -body {
    aperture::ports [file join $cases other_subckt.spice] stub_dfrbp
} -returnCodes error -result "aperture: stub_dfrbp: [file join $cases other_subckt.spice] has no .subckt stub_dfrbp"

test aperture-7.3 {a port without a rule fails} -body {
    aperture::nodes stub_sdfxtp {CLK D SCD SCE VGND VNB VPB VPWR Q}
} -returnCodes error -result {aperture: stub_sdfxtp: no rule for port SCD}

test aperture-7.4 {a missing CLK, D or Q fails} -body {
    lmap missing {CLK D Q} {
        set ports [lsearch -all -inline -not -exact {CLK D VGND VNB VPB VPWR Q} $missing]
        catch {aperture::nodes stub $ports} message
        set message
    }
} -result {{aperture: stub: no port CLK} {aperture: stub: no port D} {aperture: stub: no port Q}}

test aperture-7.5 {an unknown option fails before any run} -body {
    set folder [file join $scratch never]
    list [catch {aperture::main [list -run $folder -fast $dfxtp]} message] $message [file exists $folder]
} -result {1 {aperture: unknown option -fast} 0}

test aperture-7.6 {a missing -values file fails before any run} -body {
    set folder [file join $scratch never]
    set values [file join $cases nowhere.csv]
    list [catch {aperture::main [list -run $folder -out [file join $folder aperture.md] -values $values $dfxtp]} message] \
        $message [file exists $folder]
} -result [list 1 "plot: cannot read [file join $cases nowhere.csv]" 0]

test aperture-7.7 {no -values fails} -body {
    aperture::main [list -run [file join $scratch never] $dfxtp]
} -returnCodes error -result {aperture: name the strike widths with -values VALUES.csv}

# the deck
set stub [file join $cases stub_dfrbp.spice]
set deck_path [file join $scratch stub_dfrbp_tt.sp]
set stub_ports [aperture::ports $stub stub_dfrbp]
aperture::deck $deck_path stub_dfrbp $stub $stub_ports [spec::corner tt] 3.7
set channel [open $deck_path r]
set deck_lines [split [read $channel] \n]
close $channel
puts "aperture.test: wrote [file tail $deck_path], [llength $deck_lines] lines"

# Find the D edges of the deck as {search kind midpoint levels points}, with the offset at X ns
proc d_edges {lines x} {
    set result {}
    set search 0
    set kind setup
    foreach line $lines {
        if {[regexp {^\* search (\d+): (\w+),} $line -> search kind]} {
            continue
        }
        if {[regexp {^let start = (.*)$} $line -> expression]} {
            set start [expr [string map [list {$x} $x] $expression]]
        } elseif {[regexp {^let finish = (.*)$} $line -> expression]} {
            set finish [expr [string map [list start $start] $expression]]
        } elseif {[regexp {^alter @vd\[pwl\] = \[ (.*) \]$} $line -> points]} {
            set levels [lmap {time level} $points {set level}]
            lappend result [list $search $kind [expr {($start + $finish) / 2.0}] $levels $points]
        }
    }
    return $result
}

test aperture-8.1 {the stub's ports are read across a continuation line} -body {
    set stub_ports
} -result {CLK D RESET_B VGND VNB VPB VPWR Q Q_N}

test aperture-8.2 {RESET_B is tied to vpwr and Q_N is left open} -body {
    set instance [lsearch -inline -glob $deck_lines {Xdut *}]
    set nodes [lrange $instance 1 end-1]
    set ties {}
    foreach port $stub_ports node $nodes {
        dict set ties $port $node
    }
    list [dict get $ties RESET_B] [dict get $ties Q_N] [llength [lsearch -all $deck_lines *open_qn*]] [lindex $instance end]
} -result {vpwr open_qn 1 stub_dfrbp}

test aperture-8.3 {the deck echoes 2 + 4 x 9 RESULT lines in order} -body {
    set order {}
    foreach line $deck_lines {
        if {[regexp {^echo "RESULT search=(\d+) run=(\d+) } $line -> search run]} {
            lappend order $search/$run
        }
    }
    set expected {0/1 0/2}
    foreach search {1 2 3 4} {
        for {set run 1} {$run <= 9} {incr run} {
            lappend expected $search/$run
        }
    }
    list [llength $order] [expr {$order eq $expected}]
} -result {38 1}

test aperture-8.4 {a setup run puts D at 2.7 ns - offset and a hold run at 2.7 ns + offset} -body {
    set counts {setup 0 setup_at 0 hold 0 hold_at 0}
    foreach x {0.1 -0.15} {
        foreach edge [d_edges $deck_lines $x] {
            lassign $edge search kind middle
            set expected [expr {($kind eq "setup" ? 2.7 - $x : 2.7 + $x) * 1e-9}]
            dict incr counts $kind
            if {abs($middle - $expected) < 1e-15} {
                dict incr counts ${kind}_at
            }
        }
    }
    set counts
} -result {setup 40 setup_at 40 hold 36 hold_at 36}

test aperture-8.5 {the D levels of each search, which take one shape in every run} -body {
    set shapes {}
    foreach edge [d_edges $deck_lines 0.1] {
        lassign $edge search kind middle levels
        dict lappend shapes $search [join $levels]
    }
    dict map {search levels} $shapes {
        set unique {}
        foreach shape $levels {
            if {$shape ni $unique} {
                lappend unique $shape
            }
        }
        list [llength $levels] $unique
    }
} -result [list 0 {2 {{0 0 $supply $supply} {$supply $supply 0 0}}} 1 {9 {{0 0 $supply $supply}}} \
    2 {9 {{$supply $supply 0 0}}} 3 {9 {{$supply $supply 0 0 $supply $supply}}} 4 {9 {{0 0 $supply $supply 0 0}}}]

test aperture-8.6 {the first change of a hold run is 0.45 ns ahead of the timed edge, after the clock's fall at 1.7 ns} -body {
    set middles {}
    foreach edge [d_edges $deck_lines 0.1] {
        lassign $edge search kind middle levels points
        if {$kind eq "hold"} {
            lappend middles [format %.4f [expr {([lindex $points 2] + [lindex $points 4]) / 2.0 * 1e9}]]
        }
    }
    list [llength $middles] [lsort -unique $middles]
} -result {18 2.2500}

test aperture-8.7 {the clock stores the old value at 0.2 ns, stays high to 1.7 ns and rises again at 2.7 ns} -body {
    set clock [lsearch -inline -glob $deck_lines {Vclk *}]
    regexp {PWL\((.*)\)} $clock -> points
    set crossings {}
    foreach {first level} [lrange $points 0 end-2] {second next} [lrange $points 2 end] {
        if {$level != $next} {
            lappend crossings [format %.3f [expr {([string trimright $first n] + [string trimright $second n]) / 2.0}]]
        }
    }
    set crossings
} -result {0.200 1.700 2.700}

test aperture-8.8 {a run lasts 1 ns past the timed edge, or 2.5 times the kit's clock-to-Q where that is longer} -body {
    list [aperture::stop 0.2] [aperture::stop 0.4] [aperture::stop 1.0]
} -result {3.7 3.7 5.2}

# Leave no globals behind for the test files that follow in this interpreter
foreach name {clock points crossings reference near far message base hand dfxtp result record other liberty kit apart findings swapped tag folder values message
        missing ports corner stub deck_path stub_ports channel deck_lines instance nodes ties port node order
        expected search run counts x edge kind middle levels shape shapes unique middles points value low high secant
        key paired line ->} {
    unset -nocomplain $name
}
cleanupTests
