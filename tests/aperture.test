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

# Read a file's lines
proc file_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split [string trimright $text \n] \n]
}

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Copy the spec with one line changed, and give the copy's path
proc spec_copy {name from to} {
    set text [join [file_lines [file join $::root signoff zora.limits.toml]] \n]
    if {[string first $from $text] < 0} {
        error "no '$from' in the spec"
    }
    set path [file join $::scratch $name]
    write_file $path [string map [list $from $to] $text]
    return $path
}

set base [case_records dfxtp_1_tt.results]
set hand [case_records hand_open.results]
set dfxtp sky130_fd_sc_hd__dfxtp_1
set wide [aperture::plans {}]
set head_seeds {setup_rise 70.0135 setup_fall 113.1342 hold_rise -26.2546 hold_fall -36.7038}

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
    tenths [aperture::results $dfxtp $base $wide] {setup_rise setup_fall hold_rise hold_fall cq_rise cq_fall}
} -result {70.1 112.7 -25.0 -36.4 307.6 310.1}

test aperture-2.2 {hold(rise) never captures at its failing end and ends on its passing end} -body {
    set result [aperture::results $dfxtp $base $wide]
    list [dict get $result hold_rise] [format %.2f [expr {[dict get $result hold_rise_high] - [dict get $result hold_rise_low]}]] \
        [lmap key {setup_rise setup_fall hold_rise hold_fall} {dict get $result ${key}_secant}]
} -result {-25.0 6.25 {1 1 0 1}}

test aperture-2.3 {a search built by hand with an open failing end gives its passing end} -body {
    lassign [aperture::replay "hand setup(rise)" [dict get $wide 1] [search_records $hand 1] 3.0e-10] \
        value low high secant fallback
    list [format %.5f $value] [format %.5f $low] [format %.5f $high] $secant $fallback
} -result {0.08750 0.08125 0.08750 0 0}

test aperture-2.4 {every search of the hand case ends on its passing end} -body {
    set result [aperture::results hand $hand $wide]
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
    aperture::results $dfxtp [edited $base 3 2 captured 1 final 0.000213518 cq 3.1E-10 pass 1] $wide
} -returnCodes error -result "aperture: $dfxtp hold(rise): the bracket does not straddle, its failing end -0.4 ns passes"

test aperture-4.2 {a hold bracket whose passing end fails fails} -body {
    aperture::results $dfxtp [edited $base 3 1 captured 0 final 1.80024 cq 0 pass 0] $wide
} -returnCodes error -result "aperture: $dfxtp hold(rise): the bracket does not straddle, its passing end 0.4 ns fails"

test aperture-4.3 {a passing end that captures too late also fails} -body {
    aperture::results $dfxtp [edited $base 4 1 cq 3.5E-10 pass 0] $wide
} -returnCodes error -result "aperture: $dfxtp hold(fall): the bracket does not straddle, its passing end 0.4 ns fails"

test aperture-4.4 {a deck offset away from the plan fails} -body {
    aperture::results $dfxtp [edited $base 2 5 offset 0.10001] $wide
} -returnCodes error -result "aperture: $dfxtp setup(fall): run 5 at 0.10001 ns where the search plans 0.1 ns"

test aperture-4.12 {a run out of its place fails} -body {
    aperture::results $dfxtp [edited $base 2 5 run 6] $wide
} -returnCodes error -result "aperture: $dfxtp setup(fall): run 6 where run 5 comes"

test aperture-4.13 {a last run within six digits of the push-out point takes the deck's pass flag, one further out does not} -body {
    set reference [dict get [lindex $base 0] cq]
    set near [edited $base 1 9 cq [expr {1.1 * $reference * (1 + 2e-6)}] pass 1]
    set far [edited $base 1 9 cq [expr {1.1 * $reference * (1 + 2e-4)}] pass 1]
    list [catch {aperture::results $dfxtp $near $wide}] [catch {aperture::results $dfxtp $far $wide} message] $message
} -result [list 0 1 "aperture: sky130_fd_sc_hd__dfxtp_1 setup(rise): run 9 passes in the deck and not in the replay, or the other way"]

test aperture-4.5 {a secant offset away from the plan fails} -body {
    aperture::results $dfxtp [edited $base 1 9 offset 0.0708] $wide
} -returnCodes error -result "aperture: $dfxtp setup(rise): run 9 at 0.0708 ns where the search plans 0.0707864 ns"

test aperture-4.6 {a pass flag that the replay does not give fails} -body {
    aperture::results $dfxtp [edited $base 1 6 pass 1] $wide
} -returnCodes error -result "aperture: $dfxtp setup(rise): run 6 passes in the deck and not in the replay, or the other way"

test aperture-4.7 {a fail flag on a run that the replay passes fails} -body {
    aperture::results $dfxtp [edited $base 4 7 pass 0] $wide
} -returnCodes error -result "aperture: $dfxtp hold(fall): run 7 passes in the deck and not in the replay, or the other way"

test aperture-4.8 {a search with 8 runs fails} -body {
    aperture::results $dfxtp [without $base 4 9] $wide
} -returnCodes error -result "aperture: $dfxtp hold(fall): 8 runs where the search takes 9"

test aperture-4.14 {a search with 10 runs fails} -body {
    set extra [lindex [search_records $base 4] end]
    aperture::results $dfxtp [concat $base [list [dict replace $extra run 10]]] $wide
} -returnCodes error -result "aperture: $dfxtp hold(fall): 10 runs where the search takes 9"

test aperture-4.9 {no reference runs fail} -body {
    aperture::results $dfxtp [lrange $base 2 end] $wide
} -returnCodes error -result "aperture: $dfxtp: no clock-to-Q of both edges"

test aperture-4.10 {a reference run without a Q edge fails} -body {
    aperture::results $dfxtp [edited $base 0 2 captured 0 cq 0 pass 0] $wide
} -returnCodes error -result "aperture: $dfxtp: no Q fall with a long setup"

test aperture-4.11 {a search replayed without a clock-to-Q fails} -body {
    aperture::replay "$dfxtp setup(rise)" [dict get $wide 1] [search_records $base 1] 0
} -returnCodes error -result "aperture: $dfxtp setup(rise): no clock-to-Q to push out"

# pairing of the edges
test aperture-5.1 {rising takes setup(rise) and hold(fall), falling takes setup(fall) and hold(rise)} -body {
    set result [aperture::results hand $hand $wide]
    set other [list [expr {[dict get $result setup_rise] + [dict get $result hold_rise]}] \
        [expr {[dict get $result setup_fall] + [dict get $result hold_fall]}]]
    set paired [list [format %.2f [dict get $result rising]] [format %.2f [dict get $result falling]] \
        [lmap value $other {format %.2f $value}]]
    puts "aperture.test: hand case rising [lindex $paired 0] ps, falling [lindex $paired 1] ps,\
the other pairing [join [lindex $paired 2] { and }] ps"
    set paired
} -result {62.50 56.25 {25.00 93.75}}

test aperture-5.2 {the dfxtp_1 apertures} -body {
    tenths [aperture::results $dfxtp $base $wide] {rising falling}
} -result {33.7 87.7}

# kit comparison
test aperture-6.1 {dfxtp_1 against the kit's tt Liberty passes} -body {
    set liberty [aperture::kit_path [list sky130A libs.ref sky130_fd_sc_hd lib \
        sky130_fd_sc_hd__[aperture::corner_tag [spec::corner tt]].lib]]
    puts "aperture.test: reading $dfxtp from [file tail $liberty]"
    set kit [aperture::kit_setup $liberty $dfxtp]
    lassign [aperture::kit_check $dfxtp [aperture::results $dfxtp $base $wide] $kit] apart findings
    list [format %.1f [dict get $kit rise]] [format %.1f [dict get $kit fall]] [format %.1f $apart] $findings
} -result {50.8 103.3 9.1 {}}

test aperture-6.2 {dfxtp_1 with its setup edges swapped fails} -body {
    set result [aperture::results $dfxtp $base $wide]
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
    list [catch {aperture::main [list -run $folder -report [file join $folder aperture.md] -values $values $dfxtp]} message] \
        $message [file exists $folder]
} -result [list 1 "plot: cannot read [file join $cases nowhere.csv]" 0]

test aperture-7.7 {no -values fails} -body {
    aperture::main [list -run [file join $scratch never] $dfxtp]
} -returnCodes error -result {aperture: name the strike widths with -values VALUES.csv}

test aperture-7.8 {the full library serves only a measurement, and no other library is known} -body {
    set values [file join $cases nowhere.csv]
    list [catch {aperture::main [list -library full -values $values $dfxtp]} message] $message \
        [catch {aperture::main [list -measure -library nokit -values $values $dfxtp]} message] $message
} -result {1 {aperture: -library full serves only -measure} 1 {aperture: -library takes include or full, not 'nokit'}}

test aperture-7.9 {a cell list without the spot check's flip-flop fails} -body {
    aperture::main [list -values [file join $cases nowhere.csv] sky130_fd_sc_hd__dfxtp_2]
} -returnCodes error -result "aperture: the spot check's flip-flop $dfxtp is not among sky130_fd_sc_hd__dfxtp_2"

# the deck
set stub [file join $cases stub_dfrbp.spice]
set stub_ports [aperture::ports $stub stub_dfrbp]

# Write the stub's deck at CORNER with PLANS into FOLDER, and give its lines
proc stub_deck {folder corner plans} {
    file mkdir $folder
    set path [file join $folder stub_dfrbp_[dict get $corner name].sp]
    aperture::deck $path stub_dfrbp ".include \"models/include.spice\"" ".include \"extracted/stub_dfrbp.spice\"" \
        $::stub_ports $corner 3.7 $plans
    return [file_lines $path]
}

set deck_lines [stub_deck $scratch [spec::corner tt] $wide]
puts "aperture.test: wrote stub_dfrbp_tt.sp, [llength $deck_lines] lines"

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

# Search and run of every RESULT line of a deck, in order
proc echo_order {lines} {
    set order {}
    foreach line $lines {
        if {[regexp {^echo "RESULT search=(\d+) run=(\d+) } $line -> search run]} {
            lappend order $search/$run
        }
    }
    return $order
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
    set expected {0/1 0/2}
    foreach search {1 2 3 4} {
        for {set run 1} {$run <= 9} {incr run} {
            lappend expected $search/$run
        }
    }
    set order [echo_order $deck_lines]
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

test aperture-8.9 {the deck reads the models and the cell through the lines it is given} -body {
    lrange $deck_lines 3 4
} -result {{.include "models/include.spice"} {.include "extracted/stub_dfrbp.spice"}}

# model include against the full library
test aperture-9.1 {the include and the full library print the same results for dfxtp_1 at tt and ss} -body {
    lmap corner {tt ss} {
        set include [case_records dfxtp_1_${corner}_include.results]
        set full [case_records dfxtp_1_${corner}_full.results]
        list [llength $include] [expr {$include eq $full}]
    }
} -result {{38 1} {38 1}}

test aperture-9.2 {the include's run at tt gives the report's figures for dfxtp_1} -body {
    set result [aperture::results $dfxtp [case_records dfxtp_1_tt_include.results] $wide]
    concat [tenths $result {cq_rise cq_fall setup_rise setup_fall hold_rise hold_fall}] [aperture::seeds $result]
} -result {308.0 310.2 70.0 113.1 -26.3 -36.7 setup_rise 70.0135 setup_fall 113.1342 hold_rise -26.2546 hold_fall -36.7038}

# families and seeded brackets
test aperture-10.1 {the first flip-flop of each family in the list is its head, in either order} -body {
    list [aperture::heads {f_dfxtp_1 f_dfxtp_2 f_dfrtp_4 f_dfrtp_1}] [aperture::heads {f_dfxtp_2 f_dfxtp_1 f_dfrtp_1 f_dfrtp_4}]
} -result {{f_dfxtp_1 f_dfxtp_1 f_dfxtp_2 f_dfxtp_1 f_dfrtp_4 f_dfrtp_4 f_dfrtp_1 f_dfrtp_4}\
 {f_dfxtp_2 f_dfxtp_2 f_dfxtp_1 f_dfxtp_2 f_dfrtp_1 f_dfrtp_1 f_dfrtp_4 f_dfrtp_1}}

test aperture-10.2 {a seeded bracket lies 25 ps either side of the head's value and keeps the wide one to fall back on} -body {
    set plans [aperture::plans $head_seeds]
    list [dict get $plans 1] [dict get $plans 3]
} -result {{low 0.0450135 high 0.0950135 bisections 2 fallback {low -0.2 high 0.6 bisections 6}}\
 {low -0.0512546 high -0.0012546 bisections 2 fallback {low -0.4 high 0.4 bisections 6}}}

test aperture-10.3 {the seeded bracket before the secant step is no wider than the wide search's} -body {
    set result {}
    dict for {search plan} [aperture::plans $head_seeds] {
        set fallback [dict get $plan fallback]
        lappend result [expr {([dict get $plan high] - [dict get $plan low]) / 2.0 ** [dict get $plan bisections] <=
            ([dict get $fallback high] - [dict get $fallback low]) / 2.0 ** [dict get $fallback bisections] + 1e-12}]
    }
    set result
} -result {1 1 1 1}

test aperture-10.4 {a head's seeds are the figures that the results file stores} -body {
    aperture::seeds {setup_rise 70.01354 setup_fall 113.13418 hold_rise -26.25460 hold_fall -36.70376}
} -result {setup_rise 70.0135 setup_fall 113.1342 hold_rise -26.2546 hold_fall -36.7038}

# seeded searches and their fallback
set seeded [case_records dfxtp_2_tt_seeded.results]
set fallback [case_records dfxtp_2_tt_fallback.results]
set fallback_plans [aperture::plans {setup_rise 150.0000 setup_fall 50.0000 hold_rise -26.2546 hold_fall -36.7038}]

test aperture-11.1 {a seeded search that straddles takes five runs and no fallback} -body {
    set result [aperture::results sky130_fd_sc_hd__dfxtp_2 $seeded [aperture::plans $head_seeds]]
    list [llength [search_records $seeded 1]] [tenths $result {setup_rise setup_fall hold_rise hold_fall}] \
        [lmap key {setup_rise setup_fall hold_rise hold_fall} {dict get $result ${key}_fallback}]
} -result {5 {70.7 113.0 -26.3 -35.8} {0 0 0 0}}

test aperture-11.2 {seeds that both pass or both fail fall back to the wide bracket, which the replay follows} -body {
    set result [aperture::results sky130_fd_sc_hd__dfxtp_2 $fallback $fallback_plans]
    list [lmap search {1 2 3 4} {llength [search_records $fallback $search]}] \
        [tenths $result {setup_rise setup_fall hold_rise hold_fall}] \
        [lmap key {setup_rise setup_fall hold_rise hold_fall} {dict get $result ${key}_fallback}] \
        [tenths $result {setup_rise_low setup_rise_high}]
} -result {{11 11 5 5} {70.8 112.9 -26.3 -35.8} {1 1 0 0} {62.5 71.4}}

test aperture-11.3 {a fallback without its wide runs fails} -body {
    set short [lmap record $fallback {expr {[dict get $record search] == 1 && [dict get $record run] > 5 ? [continue] : $record}}]
    aperture::results sky130_fd_sc_hd__dfxtp_2 $short $fallback_plans
} -returnCodes error -result {aperture: sky130_fd_sc_hd__dfxtp_2 setup(rise): 5 runs where the search takes 11}

test aperture-11.4 {the seeded records replayed without seeds fail on the wide bracket's ends} -body {
    aperture::results sky130_fd_sc_hd__dfxtp_2 $seeded $wide
} -returnCodes error -result {aperture: sky130_fd_sc_hd__dfxtp_2 setup(rise): run 1 at 0.0950135 ns where the search plans 0.6 ns}

test aperture-11.5 {the fallback's wide ends must straddle too} -body {
    aperture::results sky130_fd_sc_hd__dfxtp_2 [edited $fallback 1 3 captured 0 cq 0 pass 0] $fallback_plans
} -returnCodes error -result {aperture: sky130_fd_sc_hd__dfxtp_2 setup(rise): the bracket does not straddle, its passing end 0.6 ns fails}

test aperture-11.6 {a seeded deck runs both its ends, then its bisections or the wide bracket as runs 3 to 11} -body {
    set lines [stub_deck $scratch [spec::corner tt] $fallback_plans]
    set first [lsearch -exact $lines "* search 1: setup, D 0 to 1"]
    set last [lsearch -exact $lines "* search 2: setup, D 1 to 0"]
    set search [lrange $lines $first $last-1]
    list [lrange $search 1 2] [lsearch -inline -glob $search "let straddle = *"] \
        [lrange [echo_order $search] 0 6] [lrange [echo_order $search] end-1 end] \
        [lsearch -all -inline -glob $search "set low = *"] [lsearch -all -inline -glob $search "set high = *"] \
        [lsearch -all -inline -regexp $search {^set x = [-0-9]}]
} -result {{{set low = 0.125} {set high = 0.175}} {let straddle = ($seed_pass) and not pass}\
 {1/1 1/2 1/3 1/4 1/5 1/3 1/4} {1/10 1/11} {{set low = 0.125} {set low = -0.2}} {{set high = 0.175} {set high = 0.6}}\
 {{set x = 0.175} {set x = 0.125} {set x = 0.6} {set x = -0.2}}}

# push-out from the spec
test aperture-12.1 {the push-out comes from the spec} -body {
    aperture::factor
} -result 1.1

test aperture-12.2 {a spec with a 20% push-out changes the deck and the replay} -setup {
    spec::load [spec_copy pushout.toml "aperture_pushout_pct = 10" "aperture_pushout_pct = 20"]
} -body {
    set lines [stub_deck [file join $scratch pushout] [spec::corner tt] $wide]
    list [aperture::factor] [llength [lsearch -all -glob $lines {let f = cq / $cq_* - 1.2}]] \
        [catch {aperture::results $dfxtp $base $wide} message] $message
} -cleanup {
    spec::load
} -result {1.2 36 1 {aperture: sky130_fd_sc_hd__dfxtp_1 setup(rise): run 8 passes in the deck and not in the replay, or the other way}}

test aperture-12.3 {a push-out that is no number fails} -setup {
    spec::load [spec_copy pushout_text.toml "aperture_pushout_pct = 10" "aperture_pushout_pct = \"ten\""]
} -body {
    aperture::factor
} -cleanup {
    spec::load
} -returnCodes error -result {aperture: aperture_pushout_pct is 'ten', not a share above 0}

# stamps
# Write the stub's deck at CORNER in a run folder below BASE and give its stamp entry
proc stub_stamp {base corner} {
    set folder [file join $base build aperture]
    ngspice::prepare $folder
    file mkdir [file join $folder extracted]
    set netlist [file join $folder extracted stub_dfrbp.spice]
    if {![file exists $netlist]} {
        file copy [file join $::cases stub_dfrbp.spice] $netlist
    }
    set include [models::include $corner [list $netlist] [file join $folder models]]
    set deck stub_dfrbp_[dict get $corner name].sp
    aperture::deck [file join $folder $deck] stub_dfrbp ".include \"models/[file tail $include]\"" \
        ".include \"extracted/stub_dfrbp.spice\"" $::stub_ports $corner 3.7 $::wide
    return [aperture::deck_stamp $folder $deck "ngspice-test"]
}

# Stamp the stub with the repository at FOLDER
proc moved_stamp {folder corner} {
    set saved $aperture::root
    set aperture::root $folder
    set failed [catch {stub_stamp $folder $corner} entry]
    set aperture::root $saved
    if {$failed} {
        error $entry
    }
    return $entry
}

set stamp_tt [moved_stamp [file join $scratch first] [spec::corner tt]]
set stamp_ss [moved_stamp [file join $scratch first] [spec::corner ss]]

test aperture-13.1 {the stamp names the deck, its hash and each file with its own hash, with paths as tokens} -body {
    lassign $stamp_tt deck whole parts
    list $deck [string length $whole] [lrange [dict keys $parts] 0 4] [lindex [dict keys $parts] end] \
        [lsort -unique [lmap hash [dict values $parts] {string length $hash}]]
} -result {stub_dfrbp_tt.sp 64 {deck ngspice {$RUN/.spiceinit} {$RUN/models/tt_00000000.spice}\
 {$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice}} {$RUN/extracted/stub_dfrbp.spice} 16}

test aperture-13.2 {the repository in another folder gives the same stamp} -body {
    set moved [moved_stamp [file join $scratch second place] [spec::corner tt]]
    list [expr {$moved eq $stamp_tt}] [aperture::stamp_difference [list $stamp_tt] [list $moved]]
} -result {1 {}}

test aperture-13.3 {a changed deck setting changes the stamp} -setup {
    set saved $aperture::load_pf
    set aperture::load_pf 0.006
} -body {
    set changed [moved_stamp [file join $scratch first] [spec::corner tt]]
    list [expr {[lindex $changed 1] ne [lindex $stamp_tt 1]}] [aperture::stamp_difference [list $stamp_tt] [list $changed]]
} -cleanup {
    set aperture::load_pf $saved
    moved_stamp [file join $scratch first] [spec::corner tt]
} -result {1 {deck stub_dfrbp_tt.sp differs}}

test aperture-13.4 {a changed corner in the spec changes the stamp} -setup {
    spec::load [spec_copy hot.toml "temp = 100" "temp = 125"]
} -body {
    set changed [moved_stamp [file join $scratch hot] [spec::corner ss]]
    list [expr {[lindex $changed 1] ne [lindex $stamp_ss 1]}] [aperture::stamp_difference [list $stamp_ss] [list $changed]]
} -cleanup {
    spec::load
} -result {1 {deck stub_dfrbp_ss.sp differs}}

test aperture-13.5 {a changed netlist changes the stamp and is named} -setup {
    set netlist [file join $scratch changed build aperture extracted stub_dfrbp.spice]
    file mkdir [file dirname $netlist]
    write_file $netlist [string map {"Rq Q VGND 10k" "Rq Q VGND 12k"} [join [file_lines $stub] \n]]
} -body {
    set changed [moved_stamp [file join $scratch changed] [spec::corner tt]]
    aperture::stamp_difference [list $stamp_tt] [list $changed]
} -result {$RUN/extracted/stub_dfrbp.spice differs (deck stub_dfrbp_tt.sp)}

test aperture-13.6 {another ngspice version changes the stamp} -body {
    set folder [file join $scratch first build aperture]
    aperture::stamp_difference [list $stamp_tt] [list [aperture::deck_stamp $folder stub_dfrbp_tt.sp "ngspice-other"]]
} -result {ngspice differs (deck stub_dfrbp_tt.sp)}

test aperture-13.7 {a deck that reads a missing file fails} -setup {
    set folder [file join $scratch missing]
    ngspice::prepare $folder
    write_file [file join $folder lost.sp] "* lost\n.include \"extracted/nowhere.spice\"\n.end"
} -body {
    aperture::deck_stamp $folder lost.sp "ngspice-test"
} -returnCodes error -result "aperture: lost.sp reads [file join $scratch missing extracted nowhere.spice], which does not exist"

# committed stamps
set stamp_path [file join $scratch aperture.stamp]
write_file $stamp_path [aperture::stamp_text [list $stamp_tt $stamp_ss]]
set stamp_text [file_lines $stamp_path]

test aperture-14.1 {a written stamp reads back and equals the fresh one} -body {
    set read [aperture::read_stamp $stamp_path]
    list [llength $read] [aperture::stamp_difference $read [list $stamp_tt $stamp_ss]] \
        [string match "# Generated by study/aperture.tcl (make aperture); do not edit.*" [lindex $stamp_text 0]]
} -result {2 {} 1}

test aperture-14.2 {a missing stamp fails and names the command} -body {
    aperture::read_stamp [file join $scratch nowhere.stamp]
} -returnCodes error -result "aperture: no stamp [file join $scratch nowhere.stamp]; write it with `make aperture`"

test aperture-14.3 {a stamp line that does not parse fails with its number} -body {
    set path [file join $scratch garbled.stamp]
    write_file $path [join [list [lindex $stamp_text 0] [lindex $stamp_text 1] [string range [lindex $stamp_text 2] 0 40]] \n]
    aperture::read_stamp $path
} -returnCodes error -match glob -result "aperture: * line 3 does not parse: stub_dfrbp_ss.sp *"

test aperture-14.4 {a stamp line with a short file hash fails} -body {
    set path [file join $scratch short.stamp]
    write_file $path [join [list [lindex $stamp_text 0] [regsub {deck=([0-9a-f]{15})[0-9a-f]} [lindex $stamp_text 1] {deck=\1}]] \n]
    aperture::read_stamp $path
} -returnCodes error -match glob -result "aperture: * line 2 does not parse: *"

test aperture-14.5 {a stamp without its first line fails} -body {
    set path [file join $scratch headless.stamp]
    write_file $path [join [lrange $stamp_text 1 end] \n]
    aperture::read_stamp $path
} -returnCodes error -result "aperture: [file join $scratch headless.stamp] line 1 does not say that study/aperture.tcl wrote it"

test aperture-14.6 {a missing deck line is named} -body {
    set path [file join $scratch missing.stamp]
    write_file $path [join [lrange $stamp_text 0 1] \n]
    aperture::stamp_difference [aperture::read_stamp $path] [list $stamp_tt $stamp_ss]
} -result {deck stub_dfrbp_ss.sp is not in the committed stamp}

test aperture-14.7 {an extra deck line is named} -body {
    set path [file join $scratch extra.stamp]
    write_file $path [join [concat $stamp_text [list [string map {stub_dfrbp_ss.sp stub_dfrbp_ff.sp} [lindex $stamp_text 2]]]] \n]
    aperture::stamp_difference [aperture::read_stamp $path] [list $stamp_tt $stamp_ss]
} -result {deck stub_dfrbp_ff.sp of the committed stamp was not written}

test aperture-14.8 {a deck named twice fails} -body {
    set path [file join $scratch twice.stamp]
    write_file $path [join [concat $stamp_text [list [lindex $stamp_text 2]]] \n]
    aperture::read_stamp $path
} -returnCodes error -match glob -result "aperture: * line 4 does not parse: *"

test aperture-14.9 {a committed file that the deck no longer reads is named} -body {
    lassign $stamp_tt deck whole parts
    set committed [list $deck [string repeat 0 64] [dict replace $parts {$RUN/old.spice} 0123456789abcdef]]
    aperture::stamp_difference [list $committed] [list $stamp_tt]
} -result {deck stub_dfrbp_tt.sp no longer reads $RUN/old.spice}

# committed results
proc two_cells {} {
    set result {cq_rise 308.021 cq_fall 310.224}
    foreach key {setup_rise setup_fall hold_rise hold_fall} value {70.0135 113.1342 -26.2546 -36.7038} \
            low {62.5 112.5 -31.25 -37.5} high {70.6596 113.5464 -25.0 -36.5174} {
        dict set result $key $value
        dict set result ${key}_low $low
        dict set result ${key}_high $high
        dict set result ${key}_secant 1
        dict set result ${key}_fallback 0
    }
    set other [dict replace $result setup_rise 71.0 setup_rise_high 71.5 hold_rise_secant 0 hold_rise_fallback 1]
    return [dict create cell_1 [dict create tt [aperture::sums $result]] cell_2 [dict create tt [aperture::sums $other]]]
}
set results_path [file join $scratch aperture.results]
write_file $results_path [aperture::results_text {cell_1 cell_2} [list [spec::corner tt]] [two_cells]]
set results_text [file_lines $results_path]

# Write the results with line NUMBER (from 1) replaced by TEXT, or left out for an empty TEXT
proc results_with {number text} {
    set lines [lreplace $::results_text [expr {$number - 1}] [expr {$number - 1}] {*}[expr {$text eq "" ? {} : [list $text]}]]
    set path [file join $::scratch edited.results]
    write_file $path [join $lines \n]
    return $path
}

test aperture-15.1 {the results read back as they were written} -body {
    set read [aperture::read_results $results_path {cell_1 cell_2} [list [spec::corner tt]]]
    list [llength $results_text] [lindex $results_text 6] [dict get $read cell_2 tt setup_rise] \
        [dict get $read cell_2 tt hold_rise_fallback] [format %.4f [dict get $read cell_2 tt falling]]
} -result {14 {cell_1 tt hold_rise -26.2546 -31.2500 -25.0000 1 0} 71.0000 1 86.8796}

test aperture-15.2 {missing results fail and name the command} -body {
    aperture::read_results [file join $scratch nowhere.results] {cell_1 cell_2} [list [spec::corner tt]]
} -returnCodes error -result "aperture: no results [file join $scratch nowhere.results]; write it with `make aperture`"

test aperture-15.3 {a garbled flag, a missing field and an unknown figure fail} -body {
    lmap text {"cell_1 tt setup_rise 70.0135 62.5000 70.6596 yes 0" "cell_1 tt setup_rise 70.0135 62.5000 70.6596 1"
            "cell_1 tt setup_middle 70.0135 62.5000 70.6596 1 0"} {
        catch {aperture::read_results [results_with 5 $text] {cell_1 cell_2} [list [spec::corner tt]]} message
        regexp {line 5 (does not parse)} $message -> what
        set what
    }
} -result [lrepeat 3 {does not parse}]

test aperture-15.4 {a missing figure fails} -body {
    aperture::read_results [results_with 6 ""] {cell_1 cell_2} [list [spec::corner tt]]
} -returnCodes error -match glob -result {aperture: * gives no setup_fall of cell_1 at tt}

test aperture-15.5 {a figure given twice fails} -body {
    aperture::read_results [results_with 6 [lindex $results_text 4]] {cell_1 cell_2} [list [spec::corner tt]]
} -returnCodes error -match glob -result {aperture: * line 6 gives setup_rise of cell_1 at tt twice}

test aperture-15.6 {a value outside its final bracket fails, on either side} -body {
    lmap value {62.4998 70.6598} {
        catch {aperture::read_results [results_with 5 "cell_1 tt setup_rise $value 62.5000 70.6596 1 0"] \
            {cell_1 cell_2} [list [spec::corner tt]]} message
        regexp {line 5 (puts setup_rise outside its final bracket)} $message -> what
        set what
    }
} -result [lrepeat 2 {puts setup_rise outside its final bracket}]

test aperture-15.7 {a flip-flop that the run does not hold fails} -body {
    aperture::read_results $results_path {cell_1} [list [spec::corner tt]]
} -returnCodes error -match glob -result {aperture: * line 9 names no flip-flop and corner of this run: cell_2 tt cq_rise 308.0210}

# spot check
set committed_spot [dict get [aperture::read_results $results_path {cell_1 cell_2} [list [spec::corner tt]]] cell_1 tt]

test aperture-16.1 {the committed figures pass} -body {
    aperture::spot_findings cell_1 tt $committed_spot $committed_spot
} -result {}

test aperture-16.2 {a value just inside the final bracket passes at either end} -body {
    list [aperture::spot_findings cell_1 tt [dict replace $committed_spot setup_rise 62.50004] $committed_spot] \
        [aperture::spot_findings cell_1 tt [dict replace $committed_spot setup_rise 70.65964] $committed_spot]
} -result {{} {}}

test aperture-16.3 {a value just outside the final bracket fails at either end} -body {
    list [aperture::spot_findings cell_1 tt [dict replace $committed_spot hold_fall -37.5001] $committed_spot] \
        [aperture::spot_findings cell_1 tt [dict replace $committed_spot hold_fall -36.5173] $committed_spot]
} -result {{{cell_1 hold(fall) at tt: -37.5001 ps is outside the committed final bracket from -37.5000 to -36.5174 ps}}\
 {{cell_1 hold(fall) at tt: -36.5173 ps is outside the committed final bracket from -37.5000 to -36.5174 ps}}}

test aperture-16.4 {clock-to-Q 0.99 ps off passes and 1.01 ps off fails, either way} -body {
    lmap delta {0.99 -0.99 1.01 -1.01} {
        llength [aperture::spot_findings cell_1 tt \
            [dict replace $committed_spot cq_fall [expr {310.224 + $delta}]] $committed_spot]
    }
} -result {0 0 1 1}

test aperture-16.5 {a clock-to-Q outside the bound is named} -body {
    aperture::spot_findings cell_1 tt [dict replace $committed_spot cq_rise 306.9] $committed_spot
} -result {{cell_1 at tt: clock-to-Q rise 306.9000 ps is 1.1210 ps from the committed 308.0210 ps, more than 1 ps}}

# picks of the report
proc two_apertures {first second} {
    return [dict create a [dict create tt [dict create rising $first]] b [dict create tt [dict create rising $second]]]
}

test aperture-17.1 {the narrowest and widest aperture in both orders} -body {
    list [aperture::extremes {a b} [two_apertures 30.0 40.0] tt rising] \
        [aperture::extremes {a b} [two_apertures 40.0 30.0] tt rising]
} -result {{a 30.0 b 40.0} {b 30.0 a 40.0}}

test aperture-17.2 {the widest final brackets and the fallbacks in both orders} -body {
    set measured [two_cells]
    set swapped [dict create cell_1 [dict get $measured cell_2] cell_2 [dict get $measured cell_1]]
    lmap case [list $measured $swapped] {
        set summary [aperture::bracket_summary {cell_1 cell_2} $case tt]
        list [dict get $summary secant] [format %.4f [dict get $summary secant_width]] [dict get $summary open] \
            [format %.4f [dict get $summary open_width]] [dict get $summary fallback]
    }
} -result {{7 9.0000 {{cell_2 hold(rise)}} 6.2500 {{cell_2 hold(rise)}}}\
 {7 9.0000 {{cell_1 hold(rise)}} 6.2500 {{cell_1 hold(rise)}}}}

# Leave no globals behind for the test files that follow in this interpreter
foreach name {clock points crossings reference near far message base hand dfxtp result record other liberty kit apart
        findings swapped tag folder values missing ports corner stub stub_ports deck_lines instance nodes ties port node
        order expected search run counts x edge kind middle levels shape shapes unique middles value low high secant
        key paired line -> wide head_seeds extra plans seeded fallback fallback_plans short lines first last
        stamp_tt stamp_ss deck whole parts moved saved changed netlist stamp_path stamp_text read
        path committed results_path results_text committed_spot measured case summary include full what} {
    unset -nocomplain $name
}
cleanupTests
