# Kit twin bench tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root compare compare.tcl]
set scratch [makeDirectory compare_scratch]

# Tests of bugs not fixed yet

# Name a case file
proc compare_case {name} {
    return [file join $::root tests cases compare $name]
}

# Views of a pair from the case files, with changes
proc case_paths {name twin {changes {}}} {
    set paths [dict create \
        zr_netlist [compare_case $name.spice] kit_netlist [compare_case $twin.spice] \
        zr_lef [compare_case pair.lef] kit_lef [compare_case pair.lef] zr_liberty [compare_case small.lib]]
    return [dict merge $paths $changes]
}

# Deck and job of a pair at tt, written into the scratch folder
proc case_job {name twin} {
    set description [compare::describe $name [case_paths $name $twin]]
    return [compare::deck $::scratch $description [spec::corner tt]]
}

# Lines of a case file
proc case_lines {name} {
    set channel [open [compare_case $name] r]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# Read ngspice output lines as the runner does, and return the checked records
proc feed {job lines} {
    set records {}
    set failures {}
    foreach line $lines {
        set name [ngspice::failed_measure [dict get $job deck] $line]
        if {$name ne ""} {
            lappend failures $name
            continue
        }
        if {![string match RESULT* $line]} {
            continue
        }
        set record [ngspice::parse_line [dict get $job deck] $line]
        lappend records [compare::check $job $record $failures]
        set failures {}
    }
    return $records
}

# Result lines of the real tt log of zr_inv_4, with one line changed by a map
proc logged {{changes {}}} {
    return [lmap line [lsearch -all -inline -glob [case_lines zr_inv_4_tt.out] RESULT*] {string map $changes $line}]
}

# Figures of the real tt log, as the bench gathers them
proc logged_figures {} {
    set job [case_job zr_inv_4 sky130_fd_sc_hd__inv_4]
    set description [compare::describe zr_inv_4 [case_paths zr_inv_4 sky130_fd_sc_hd__inv_4]]
    return [compare::collect $job [feed $job [logged]] $description]
}

# Liberty rows of one case cell at the table centre, 0.055 ns and 0.055 pF
proc centre_rows {cell output rise fall {bounds {delay 3.0 ratio 3.0}}} {
    return [compare::edge_rows [compare_case small.lib] $cell A $output delay \
        [dict create rise $rise fall $fall] 0.055 0.055 [dict get $bounds delay] [dict get $bounds ratio]]
}

# Errors of the rows, rounded
proc errors {rows} {
    return [lmap row $rows {format "%s %.2f %d" [dict get $row figure] [dict get $row error] [dict get $row inside]}]
}

# Two-edge rows of one kind for the case inverter at the table centre
proc centre_edges {kind rise fall bound ratio_bound} {
    return [compare::edge_rows [compare_case small.lib] zr_inv_4 A Y $kind [dict create rise $rise fall $fall] \
        0.055 0.055 $bound $ratio_bound]
}

# Labels and errors of the rows, rounded
proc labelled {rows} {
    return [lmap row $rows {format "%s %.2f %d" [compare::label $row] [dict get $row error] [dict get $row inside]}]
}

# result parser
test compare-1.1 {the real tt log gives both passes and both states} -body {
    set figures [logged_figures]
    list [format "%.2f %.2f %.2f" [dict get $figures zr fixed rise_delay] [dict get $figures zr fixed fall_delay] \
            [dict get $figures zr capacitance]] \
        [format "%.2f %.2f" [dict get $figures kit fixed rise_delay] [dict get $figures kit fixed fall_delay]] \
        [format "%.2f %.2f" [dict get $figures zr fanout load] [dict get $figures kit fanout load]] \
        [format "%.4g %.4g %.4g" [dict get $figures zr leakage 0] [dict get $figures zr leakage 1] [dict get $figures zr mean]] \
        [dict get $figures zr area] [dict get $figures kit area]
} -result {{66.05 69.98 13.51} {131.79 68.02} {54.02 54.02} {0.0008298 2.551 1.276} 12.512 6.256}

test compare-1.2 {energy takes the load's C V^2 off the rising edge only} -body {
    set figures [logged_figures]
    format "%.2f %.2f" [dict get $figures zr fixed rise_energy] [dict get $figures zr fixed fall_energy]
} -result {37.20 -10.69}

test compare-1.3 {a garbled token fails with the deck name} -body {
    set job [case_job zr_inv_4 sky130_fd_sc_hd__inv_4]
    feed $job [logged {zr_slew1= {zr_slew1 }}]
} -returnCodes error -match glob -result {zr_inv_4_tt.spice: garbled token '*' in the result line}

test compare-1.4 {a garbled value fails} -body {
    set job [case_job zr_inv_4 sky130_fd_sc_hd__inv_4]
    feed $job [logged {zr_delay1=6.99807E-11 zr_delay1=6.99807E-11x}]
} -returnCodes error -result {zr_inv_4_tt.spice: cannot parse zr_delay1='6.99807E-11x'}

test compare-1.5 {a measure missing from the line fails} -body {
    set job [case_job zr_inv_4 sky130_fd_sc_hd__inv_4]
    feed $job [lmap line [logged] {regsub { kit_delay2=\S+} $line {}}]
} -returnCodes error -result {zr_inv_4_tt.spice: no kit_delay2 in the result line}

test compare-1.6 {a measure that ngspice reports failed fails} -body {
    set job [case_job zr_inv_4 sky130_fd_sc_hd__inv_4]
    feed $job [linsert [logged] 0 {Error: measure  zr_delay2  trig(TARG) : out of interval}]
} -returnCodes error -result {zr_inv_4_tt.spice: measure zr_delay2 failed}

test compare-1.7 {an unexpected key fails} -body {
    set job [case_job zr_inv_4 sky130_fd_sc_hd__inv_4]
    feed $job [logged {zr_power= {zr_noise=1 zr_power=}}]
} -returnCodes error -result {zr_inv_4_tt.spice: unexpected key zr_noise in the result line}

test compare-1.8 {a line with neither pass nor state fails} -body {
    set job [case_job zr_inv_4 sky130_fd_sc_hd__inv_4]
    feed $job {{RESULT zr_power=1e-12}}
} -returnCodes error -result {zr_inv_4_tt.spice: a result line with neither state nor pass}

test compare-1.9 {an output 0.0179 V off its rail passes and 0.0181 V fails, at 1% of 1.8 V} -body {
    set job [case_job zr_inv_4 sky130_fd_sc_hd__inv_4]
    set line [lindex [logged] 0]
    list [llength [feed $job [list [string map {zr_end1=4.98859E-07 zr_end1=0.0179} $line]]]] \
        [catch {feed $job [list [string map {zr_end1=4.98859E-07 zr_end1=0.0181} $line]]} message] $message
} -result {1 1 {zr_inv_4_tt.spice: zr output at 0.0181 V, not settled to 0.0 V after the input rise in pass 1}}

test compare-1.10 {an output 0.17 V off its level passes and 0.19 V fails, at 10% of 1.8 V} -body {
    set job [case_job zr_inv_4 sky130_fd_sc_hd__inv_4]
    set line [lsearch -inline -glob [logged] {RESULT state=0*}]
    list [llength [feed $job [list [string map {kit_level_y=1.8 kit_level_y=1.63} $line]]]] \
        [catch {feed $job [list [string map {kit_level_y=1.8 kit_level_y=1.61} $line]]} message] $message
} -result {1 1 {zr_inv_4_tt.spice: kit Y at 1.61 V in state 0, expected 1.8 V}}

test compare-1.11 {an input charge of the wrong sign fails} -body {
    set job [case_job zr_inv_4 sky130_fd_sc_hd__inv_4]
    feed $job [logged {kit_input1=-1. kit_input1=1.}]
} -returnCodes error -match glob -result {zr_inv_4_tt.spice: kit input charge -1.7* C has the wrong sign for an input rise in pass 1}

test compare-1.12 {unequal loads on the two cells fail} -body {
    set job [case_job zr_inv_4 sky130_fd_sc_hd__inv_4]
    feed $job [logged {kit_load=5E-14 kit_load=5.1E-14}]
} -returnCodes error -result {zr_inv_4_tt.spice: loads of 5E-14 and 5.1E-14 F in pass 1}

test compare-1.13 {a fanout load that is not four times the zr capacitance fails} -body {
    set job [case_job zr_inv_4 sky130_fd_sc_hd__inv_4]
    set description [compare::describe zr_inv_4 [case_paths zr_inv_4 sky130_fd_sc_hd__inv_4]]
    compare::collect $job [feed $job [logged {zr_load=5.40218E-14 zr_load=5.3E-14 kit_load=5.40218E-14 kit_load=5.3E-14}]] \
        $description
} -returnCodes error -match glob -result {zr_inv_4_tt.spice: fanout load of 53.* fF, expected 54.02* fF}

test compare-1.14 {a missing leakage state fails} -body {
    set job [case_job zr_inv_4 sky130_fd_sc_hd__inv_4]
    set description [compare::describe zr_inv_4 [case_paths zr_inv_4 sky130_fd_sc_hd__inv_4]]
    compare::collect $job [feed $job [lsearch -all -inline -not -glob [logged] {RESULT state=1*}]] $description
} -returnCodes error -result {zr_inv_4_tt.spice: 1 of 2 leakage states}

test compare-1.15 {a missing pass fails} -body {
    set job [case_job zr_inv_4 sky130_fd_sc_hd__inv_4]
    set description [compare::describe zr_inv_4 [case_paths zr_inv_4 sky130_fd_sc_hd__inv_4]]
    compare::collect $job [feed $job [lsearch -all -inline -not -glob [logged] {RESULT pass=2*}]] $description
} -returnCodes error -result {zr_inv_4_tt.spice: passes 1 reported, expected 1 2}

# decks
test compare-2.1 {the inverter deck has one source a cell and two passes} -body {
    set job [case_job zr_inv_4 sky130_fd_sc_hd__inv_4]
    set lines [split [viewFile [dict get $job deck] $scratch] \n]
    list [dict get $job count] [llength [lsearch -all -glob $lines tran*]] \
        [lsearch -all -inline -regexp $lines {^(V|X|C)}] [lsearch -all -inline -glob $lines alter*]
} -result {4 2 {{Vzr_pwr zr_pwr 0 1.8} {Vkit_pwr kit_pwr 0 1.8} {Vzr_a zr_a 0 DC 0 PULSE(0 1.8 0.1n 0.0885548n 0.0885548n 1.91145n 100n)} {Vkit_a kit_a 0 DC 0 PULSE(0 1.8 0.1n 0.0885548n 0.0885548n 1.91145n 100n)} {Xzr zr_a 0 0 zr_pwr zr_pwr zr_y zr_inv_4} {Xkit kit_a 0 0 kit_pwr kit_pwr kit_y sky130_fd_sc_hd__inv_4} {Czr_load zr_y 0 5e-14} {Ckit_load kit_y 0 5e-14}} {{alter czr_load = $&fanout_load} {alter ckit_load = $&fanout_load} {alter vzr_a dc 0} {alter vkit_a dc 0} {alter vzr_a dc 1.8} {alter vkit_a dc 1.8}}}

test compare-2.2 {the tie deck has no input, no transient and one state} -body {
    set job [case_job zr_tiehilo_1 sky130_fd_sc_hd__conb_1]
    set lines [split [viewFile [dict get $job deck] $scratch] \n]
    list [dict get $job count] [llength [lsearch -all -glob $lines tran*]] [lsearch -all -inline -glob $lines X*] \
        [lsearch -all -inline -glob $lines echo*]
} -result {1 0 {{Xzr zr_hi zr_lo 0 0 zr_pwr zr_pwr zr_tiehilo_1} {Xkit 0 0 kit_pwr kit_pwr kit_hi kit_lo sky130_fd_sc_hd__conb_1}} {{echo "RESULT state=0 zr_power=$&zr_power zr_level_hi=$&zr_level_hi zr_level_lo=$&zr_level_lo kit_power=$&kit_power kit_level_hi=$&kit_level_hi kit_level_lo=$&kit_level_lo"}}}

test compare-2.3 {a tie cell with LO high fails} -body {
    set job [case_job zr_tiehilo_1 sky130_fd_sc_hd__conb_1]
    feed $job {{RESULT state=0 zr_power=1e-12 zr_level_hi=1.8 zr_level_lo=1.8 kit_power=0 kit_level_hi=1.8 kit_level_lo=0}}
} -returnCodes error -result {zr_tiehilo_1_tt.spice: zr LO at 1.8 V in state 0, expected 0.0 V}

test compare-2.4 {a transient line for the tie pair fails} -body {
    set job [case_job zr_tiehilo_1 sky130_fd_sc_hd__conb_1]
    feed $job {{RESULT pass=1 zr_load=5e-14}}
} -returnCodes error -result {zr_tiehilo_1_tt.spice: a transient result for a cell with no input}

test compare-2.5 {the inverter deck loads the models of both cells' devices} -body {
    set job [case_job zr_inv_4 sky130_fd_sc_hd__inv_4]
    set lines [split [viewFile [dict get $job deck] $scratch] \n]
    set includes [lsearch -all -inline -glob $lines .include*]
    regexp {^\.include "(.*)"$} [lindex $includes 0] -> models
    list [lrange $includes 1 end] [lindex [split [viewFile $models] \n] 1]
} -result [list [list ".include \"[compare_case zr_inv_4.spice]\"" ".include \"[compare_case sky130_fd_sc_hd__inv_4.spice]\""] \
    {* Devices: sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_hvt}]

# ratio and table
test compare-3.1 {ratios of unequal figures in both orders, and n/a} -body {
    list [compare::ratio 2 1] [compare::ratio 1 2] [compare::ratio -10.69 -4.38] [compare::ratio 1 0] \
        [compare::ratio "" 1] [compare::ratio 1 ""]
} -result {2.00 0.50 2.44 n/a n/a n/a}

test compare-3.2 {the table of the real tt log} -body {
    join [compare::table zr_inv_4 sky130_fd_sc_hd__inv_4 [dict create tt [logged_figures]] tt] \n
} -result [string trimright [join [case_lines table_tt.md] \n]]

test compare-3.3 {the tie table has area and mean leakage, the rest n/a} -body {
    set figures [dict create tt [dict create zr {area 7.5 leakage {0 0.5} mean 0.5} kit {area 3.75 leakage {0 0} mean 0}]]
    set lines [compare::table zr_tiehilo_1 sky130_fd_sc_hd__conb_1 $figures tt]
    list [lrange $lines 4 6] [llength [lsearch -all -glob $lines "*| n/a | n/a | n/a |"]] [llength $lines]
} -result {{{| area (um2) | 7.50 | 3.75 | 2.00 |} {| leakage, mean (nW) | 0.5 | 0 | n/a |} {| A capacitance (fF) | n/a | n/a | n/a |}} 14 20}

# Liberty cross-check
test compare-4.1 {bilinear interpolation of the case tables} -body {
    list [format %.4f [compare::liberty_arc [compare_case small.lib] zr_inv_4 A Y timing cell_rise 0.055 0.055]] \
        [format %.4f [compare::liberty_arc [compare_case small.lib] zr_inv_4 A Y timing cell_rise 0.0325 0.0775]] \
        [format %.4f [compare::liberty_arc [compare_case small.lib] sky130_fd_sc_hd__inv_4 A Y timing cell_fall 0.055 0.055]]
} -result {0.0700 0.0900 0.0700}

test compare-4.2 {delays just inside the 3% bound pass} -body {
    set rows [centre_rows zr_inv_4 Y 72.0 77.2]
    compare::verdict $rows
    errors $rows
} -result {{rise 2.86 1} {fall 2.93 1} {rise/fall -0.07 1}}

test compare-4.3 {a delay just outside the 3% bound fails} -body {
    compare::verdict [centre_rows zr_inv_4 Y 72.2 77.2]
} -returnCodes error -result {compare: outside the Liberty bound: zr_inv_4 rise delay 72.2 ps, Liberty 70.0 ps, +3.1%, bound 3%}

test compare-4.4 {a ratio just outside its bound fails while both delays are inside} -body {
    set rows [centre_rows zr_inv_4 Y 70.3 73.0]
    list [errors $rows] [catch {compare::verdict $rows}]
} -result {{{rise 0.43 1} {fall -2.67 1} {rise/fall 3.18 0}} 1}

test compare-4.5 {rise and fall swapped fail} -body {
    compare::verdict [centre_rows zr_inv_4 Y 75.0 70.0]
} -returnCodes error -result {compare: outside the Liberty bound: zr_inv_4 rise delay 75.0 ps, Liberty 70.0 ps, +7.1%, bound 3%; zr_inv_4 fall delay 70.0 ps, Liberty 75.0 ps, -6.7%, bound 3%; zr_inv_4 rise/fall delay 1.071, Liberty 0.933, +14.8%, bound 3%}

test compare-4.6 {a swap of close kit delays passes the 20% delay bound and fails on the ratio} -body {
    errors [centre_rows sky130_fd_sc_hd__buf_8 X 150.0 130.0 {delay 20.0 ratio 10.0}]
} -result {{rise 15.38 1} {fall -13.33 1} {rise/fall 33.14 0}}

test compare-4.7 {twice the kit delay fails the 20% bound} -body {
    errors [centre_rows sky130_fd_sc_hd__inv_4 Y 280.0 140.0 {delay 20.0 ratio 10.0}]
} -result {{rise 100.00 0} {fall 100.00 0} {rise/fall 0.00 1}}

test compare-4.8 {a cell missing from the Liberty fails with its name} -body {
    centre_rows sky130_fd_sc_hd__clkbuf_16 X 150.0 130.0
} -returnCodes error -match glob -result {compare: sky130_fd_sc_hd__clkbuf_16: no cell group in */small.lib}

test compare-4.9 {an arc missing from the Liberty fails with the cell name} -body {
    centre_rows sky130_fd_sc_hd__buf_8 Y 150.0 130.0
} -returnCodes error -match glob -result {compare: sky130_fd_sc_hd__buf_8: liberty: 0 groups pin Y in cell sky130_fd_sc_hd__buf_8 in */small.lib}

test compare-4.10 {a missing measured delay fails} -body {
    compare::edge_rows [compare_case small.lib] zr_inv_4 A Y delay {rise 70.0} 0.055 0.055 3.0 3.0
} -returnCodes error -result {compare: zr_inv_4: no measured fall delay}

# Liberty cross-check of slews, energy, capacitance and leakage
test compare-7.1 {slews just inside the 4% bound pass} -body {
    set rows [centre_edges slew 62.3 60.5 4.0 4.0]
    compare::verdict $rows
    labelled $rows
} -result {{rise slew 3.83 1} {fall slew 3.95 1} {rise/fall slew -0.11 1}}

test compare-7.2 {a slew just outside the 4% bound fails} -body {
    compare::verdict [centre_edges slew 62.5 60.5 4.0 4.0]
} -returnCodes error -result {compare: outside the Liberty bound: zr_inv_4 rise slew 62.5 ps, Liberty 60.0 ps, +4.2%, bound 4%}

test compare-7.3 {swapped slews 3% apart pass each edge and fail on the ratio} -body {
    set rows [centre_edges slew 58.2 60.0 4.0 4.0]
    list [labelled $rows] [catch {compare::verdict $rows} message] $message
} -result {{{rise slew -3.00 1} {fall slew 3.09 1} {rise/fall slew -5.91 0}} 1 {compare: outside the Liberty bound: zr_inv_4 rise/fall slew 0.970, Liberty 1.031, -5.9%, bound 4%}}

test compare-7.4 {energies just inside the 5% bound pass, the negative fall energy too} -body {
    set rows [centre_edges energy 41.9 -10.45 5.0 5.0]
    compare::verdict $rows
    labelled $rows
} -result {{rise energy 4.75 1} {fall energy -4.50 1} {rise/fall energy -0.24 1}}

test compare-7.5 {a negative fall energy just outside the 5% bound fails} -body {
    compare::verdict [centre_edges energy 40.0 -10.52 5.0 5.0]
} -returnCodes error -result {compare: outside the Liberty bound: zr_inv_4 fall energy -10.52 fJ, Liberty -10.00 fJ, -5.2%, bound 5%}

test compare-7.6 {a rise energy just outside the 5% bound fails} -body {
    labelled [centre_edges energy 42.1 -10.45 5.0 5.0]
} -result {{rise energy 5.25 0} {fall energy -4.50 1} {rise/fall energy -0.72 1}}

test compare-7.7 {swapped energies fail} -body {
    labelled [centre_edges energy -10.0 40.0 5.0 5.0]
} -result {{rise energy -125.00 0} {fall energy 500.00 0} {rise/fall energy 93.75 0}}

test compare-7.8 {a Liberty energy of 0 fails} -body {
    compare::edge_rows [compare_case missing.lib] zr_clkbuf_16 A X energy {rise 120.0 fall 150.0} 0.055 0.055 5.0 5.0
} -returnCodes error -match glob -result {compare: zr_clkbuf_16: Liberty rise energy 0.0 in */missing.lib}

test compare-7.9 {A capacitance 1.9% off passes and 2.1% off fails, on both sides} -body {
    set rows [lmap value {13.76 13.24 13.78 13.22} {compare::capacitance_row [compare_case small.lib] zr_inv_4 A $value 2.0}]
    list [labelled $rows] [catch {compare::verdict [lrange $rows 0 1]}] [catch {compare::verdict [lrange $rows 2 2]} message] $message
} -result {{{A capacitance 1.93 1} {A capacitance -1.93 1} {A capacitance 2.07 0} {A capacitance -2.07 0}} 0 1 {compare: outside the Liberty bound: zr_inv_4 A capacitance 13.78 fF, Liberty 13.50 fF, +2.1%, bound 2%}}

test compare-7.10 {mean leakage 4.9% off passes and 5.1% off fails, on both sides} -body {
    set rows [lmap value {1.225 1.353 1.223 1.354} {compare::leakage_row [compare_case small.lib] zr_inv_4 $value 5.0}]
    list [labelled $rows] [catch {compare::verdict [lrange $rows 0 1]}] [catch {compare::verdict [lrange $rows 3 3]} message] $message
} -result {{{mean leakage -4.94 1} {mean leakage 4.99 1} {mean leakage -5.10 0} {mean leakage 5.07 0}} 0 1 {compare: outside the Liberty bound: zr_inv_4 mean leakage 1.354 nW, Liberty 1.289 nW, +5.1%, bound 5%}}

test compare-7.11 {a kit A capacitance 19.9% off passes and 20.1% off fails} -body {
    labelled [lmap value {10.79 10.81 7.19 7.21} {compare::capacitance_row [compare_case small.lib] sky130_fd_sc_hd__inv_4 A $value 20.0}]
} -result {{A capacitance 19.89 1} {A capacitance 20.11 0} {A capacitance -20.11 0} {A capacitance -19.89 1}}

test compare-7.12 {the zr bounds hold every figure kind and the kit bounds only delay and capacitance} -body {
    set figures [dict create capacitance 13.5 mean 1.2887 fixed [dict create rise_delay 70.0 fall_delay 75.0 \
        rise_slew 60.0 fall_slew 58.2 rise_energy 40.0 fall_energy -10.0]]
    set zr [compare::liberty_checks [compare_case small.lib] zr_inv_4 [compare::pair zr_inv_4] $figures \
        [dict get $compare::bounds zr] 0.055 0.055]
    set kit [compare::liberty_checks [compare_case small.lib] sky130_fd_sc_hd__inv_4 [compare::pair zr_inv_4] \
        [dict create capacitance 9.0 fixed {rise_delay 140.0 fall_delay 70.0}] [dict get $compare::bounds kit] 0.055 0.055]
    list [labelled $zr] [labelled $kit]
} -result {{{rise delay 0.00 1} {fall delay 0.00 1} {rise/fall delay 0.00 1} {rise slew 0.00 1} {fall slew 0.00 1} {rise/fall slew 0.00 1} {rise energy 0.00 1} {fall energy 0.00 1} {rise/fall energy 0.00 1} {A capacitance 0.00 1} {mean leakage 0.00 1}} {{rise delay 0.00 1} {fall delay 0.00 1} {rise/fall delay 0.00 1} {A capacitance 0.00 1}}}

test compare-7.13 {a missing measured energy fails with the cell name} -body {
    compare::liberty_checks [compare_case small.lib] zr_inv_4 [compare::pair zr_inv_4] \
        [dict create capacitance 13.5 mean 1.2887 fixed {rise_delay 75.0 fall_delay 70.0 rise_slew 60.0 fall_slew 58.2 rise_energy 40.0}] \
        [dict get $compare::bounds zr] 0.055 0.055
} -returnCodes error -result {compare: zr_inv_4: no measured fall energy}

test compare-7.14 {a missing measured leakage fails with the cell name} -body {
    compare::liberty_checks [compare_case small.lib] zr_inv_4 [compare::pair zr_inv_4] \
        [dict create capacitance 13.5 fixed {rise_delay 75.0 fall_delay 70.0 rise_slew 60.0 fall_slew 58.2 rise_energy 40.0 fall_energy -10.0}] \
        [dict get $compare::bounds zr] 0.055 0.055
} -returnCodes error -result {compare: zr_inv_4: no measured leakage}

test compare-7.15 {a Liberty without the fall_transition table fails with the cell name} -body {
    compare::edge_rows [compare_case missing.lib] zr_inv_4 A Y slew {rise 60.0 fall 58.2} 0.055 0.055 4.0 4.0
} -returnCodes error -match glob -result {compare: zr_inv_4: no fall_transition table from A to Y in */missing.lib}

test compare-7.16 {a Liberty without internal power fails with the cell name} -body {
    compare::edge_rows [compare_case missing.lib] zr_inv_4 A Y energy {rise 40.0 fall -10.0} 0.055 0.055 5.0 5.0
} -returnCodes error -match glob -result {compare: zr_inv_4: 0 internal_power groups from A to Y in */missing.lib}

test compare-7.17 {a Liberty pin without capacitance fails with the cell name} -body {
    compare::capacitance_row [compare_case missing.lib] zr_inv_4 A 13.5 2.0
} -returnCodes error -match glob -result {compare: zr_inv_4: no capacitance on pin A in */missing.lib}

test compare-7.18 {a Liberty cell without cell_leakage_power fails with the cell name} -body {
    compare::leakage_row [compare_case missing.lib] zr_inv_4 1.2887 5.0
} -returnCodes error -match glob -result {compare: zr_inv_4: no cell_leakage_power in the cell in */missing.lib}

test compare-7.19 {garbled capacitance, leakage and energy values fail with the cell name} -body {
    set path [compare_case missing.lib]
    list [catch {compare::capacitance_row $path zr_buf_8 A 6.6 2.0} message] $message \
        [catch {compare::leakage_row $path zr_buf_8 3.0 5.0} message] $message \
        [catch {compare::edge_rows $path zr_buf_8 A X energy {rise 60.0 fall 80.0} 0.055 0.055 5.0 5.0} message] $message
} -match glob -result {1 {compare: zr_buf_8: cannot read capacitance 'n/a' on pin A in */missing.lib} 1 {compare: zr_buf_8: cannot read cell_leakage_power '3.07x' in the cell in */missing.lib} 1 {compare: zr_buf_8: liberty: */missing.lib:*: cannot read '0.0x9' in values of fall_power in */missing.lib}}

test compare-7.20 {a pin missing from the Liberty fails with the cell name} -body {
    compare::capacitance_row [compare_case small.lib] sky130_fd_sc_hd__buf_8 A 7.0 20.0
} -returnCodes error -match glob -result {compare: sky130_fd_sc_hd__buf_8: liberty: 0 groups pin A in cell sky130_fd_sc_hd__buf_8 in */small.lib}

test compare-7.21 {the real tt log lies inside every bound of the committed zr Liberty} -body {
    set rows [compare::liberty_checks [file join $root lib zora_tt_025C_1v80.lib] zr_inv_4 [compare::pair zr_inv_4] \
        [dict get [logged_figures] zr] [dict get $compare::bounds zr] $compare::slew_ns $compare::fixed_load_pf]
    compare::verdict $rows
    labelled $rows
} -result {{rise delay 0.00 1} {fall delay 0.00 1} {rise/fall delay 0.00 1} {rise slew -0.21 1} {fall slew -0.16 1} {rise/fall slew 0.00 1} {rise energy 0.39 1} {fall energy -0.64 1} {rise/fall energy 0.25 1} {A capacitance 0.10 1} {mean leakage -1.00 1}}

test compare-7.22 {the table of the cross-check names each figure with its unit and bound} -body {
    set rows [list [compare::check_row zr_buf_8 energy fall 79.2 79.05 5.0] [compare::check_row zr_buf_8 slew rise/fall 1.084 1.086 4.0] \
        [compare::check_row zr_buf_8 capacitance A 6.64 6.639 2.0] [compare::check_row zr_buf_8 leakage mean 3.04 3.07532 5.0]]
    lrange [compare::liberty_table $rows] 2 end
} -result {{| `zr_buf_8` | fall energy | 79.20 fJ | 79.05 fJ | +0.2% | 5% | inside |} {| `zr_buf_8` | rise/fall slew | 1.084 | 1.086 | -0.2% | 4% | inside |} {| `zr_buf_8` | A capacitance | 6.64 fF | 6.64 fF | +0.0% | 2% | inside |} {| `zr_buf_8` | mean leakage | 3.04 nW | 3.075 nW | -1.1% | 5% | inside |}}

# views
test compare-5.1 {a missing zr netlist fails with the cell name} -body {
    compare::describe zr_inv_4 [case_paths zr_inv_4 sky130_fd_sc_hd__inv_4 [list zr_netlist [compare_case absent.spice]]]
} -returnCodes error -match glob -result {compare: zr_inv_4: no netlist */absent.spice}

test compare-5.2 {a missing kit netlist fails with the cell name} -body {
    compare::describe zr_inv_4 [case_paths zr_inv_4 sky130_fd_sc_hd__inv_4 [list kit_netlist [compare_case absent.spice]]]
} -returnCodes error -match glob -result {compare: sky130_fd_sc_hd__inv_4: no netlist */absent.spice}

test compare-5.3 {a missing LEF fails with the cell name} -body {
    compare::describe zr_inv_4 [case_paths zr_inv_4 sky130_fd_sc_hd__inv_4 [list zr_lef [compare_case absent.lef]]]
} -returnCodes error -match glob -result {compare: zr_inv_4: no LEF */absent.lef}

test compare-5.4 {a LEF without the kit macro fails with the cell name} -body {
    compare::describe zr_inv_4 [case_paths zr_inv_4 sky130_fd_sc_hd__inv_4 [list kit_lef [compare_case zr_only.lef]]]
} -returnCodes error -match glob -result {compare: sky130_fd_sc_hd__inv_4: */zr_only.lef has no macro sky130_fd_sc_hd__inv_4}

test compare-5.5 {a netlist with other ports fails} -body {
    compare::describe zr_inv_4 [case_paths zr_inv_4 sky130_fd_sc_hd__inv_4 [list zr_netlist [compare_case wrong_ports.spice]]]
} -returnCodes error -match glob -result {compare: zr_inv_4: ports A VGND VNB VPB VPWR X in */wrong_ports.spice, expected A VGND VNB VPB VPWR Y}

test compare-5.6 {the zr netlist of a pair not built yet fails with the cell name} -body {
    compare::describe zr_inv_4 [case_paths zr_inv_4 sky130_fd_sc_hd__inv_4 [list zr_netlist [file join $scratch absent zr_inv_4.spice]]]
} -returnCodes error -match glob -result {compare: zr_inv_4: no netlist */absent/zr_inv_4.spice}

test compare-5.7 {a cell with no pair fails} -body {
    compare::pair zr_nand_2
} -returnCodes error -result {compare: no pair for zr_nand_2 (pairs: zr_inv_4, zr_buf_8, zr_clkbuf_16, zr_tiehilo_1)}

test compare-5.8 {a kit cell that signoff cannot extract fails with its name and leaves nothing behind} -body {
    set folder [file join $scratch extract]
    list [catch {compare::extract_twin sky130_fd_sc_hd__nocell $folder} message] $message \
        [glob -nocomplain -directory [file join $root build extracted] sky130_fd_sc_hd__nocell.*]
} -match glob -result {1 {compare: sky130_fd_sc_hd__nocell: signoff extract failed: *no .subckt sky130_fd_sc_hd__nocell*} {}}

# real run
test compare-6.1 {zr_inv_4 beside the kit inverter at tt} -body {
    set folder [file join $scratch run]
    set outcome [compare::run zr_inv_4 [list [spec::corner tt]] $folder 3]
    set figures [dict get $outcome figures zr_inv_4 tt]
    compare::verdict [dict get $outcome checks]
    list [format "%.1f %.1f" [dict get $figures zr fixed rise_delay] [dict get $figures zr fixed fall_delay]] \
        [expr {[dict get $figures kit fixed rise_delay] > 1.5 * [dict get $figures zr fixed rise_delay]}] \
        [format %.1f [dict get $figures zr capacitance]] [llength [dict get $outcome checks]] \
        [file exists [file join $folder extracted sky130_fd_sc_hd__inv_4.spice]] \
        [glob -nocomplain -directory [file join $root build extracted] sky130_fd_sc_hd__*]
} -result {{66.1 70.0} 1 13.5 15 1 {}}

cleanupTests
