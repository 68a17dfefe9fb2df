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
    return [compare::liberty_rows [compare_case small.lib] $cell A $output \
        [dict create rise $rise fall $fall] 0.055 0.055 $bounds]
}

# Errors of the rows, rounded
proc errors {rows} {
    return [lmap row $rows {format "%s %.2f %d" [dict get $row figure] [dict get $row error] [dict get $row inside]}]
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
    list [format %.4f [compare::liberty_delay [compare_case small.lib] zr_inv_4 A Y rise 0.055 0.055]] \
        [format %.4f [compare::liberty_delay [compare_case small.lib] zr_inv_4 A Y rise 0.0325 0.0775]] \
        [format %.4f [compare::liberty_delay [compare_case small.lib] sky130_fd_sc_hd__inv_4 A Y fall 0.055 0.055]]
} -result {0.0700 0.0900 0.0700}

test compare-4.2 {delays just inside the 3% bound pass} -body {
    set rows [centre_rows zr_inv_4 Y 72.0 77.2]
    compare::verdict $rows
    errors $rows
} -result {{rise 2.86 1} {fall 2.93 1} {rise/fall -0.07 1}}

test compare-4.3 {a delay just outside the 3% bound fails} -body {
    compare::verdict [centre_rows zr_inv_4 Y 72.2 77.2]
} -returnCodes error -result {compare: outside the Liberty bound: zr_inv_4 rise 72.2 ps, Liberty 70.0 ps, +3.1%, bound 3%}

test compare-4.4 {a ratio just outside its bound fails while both delays are inside} -body {
    set rows [centre_rows zr_inv_4 Y 70.3 73.0]
    list [errors $rows] [catch {compare::verdict $rows}]
} -result {{{rise 0.43 1} {fall -2.67 1} {rise/fall 3.18 0}} 1}

test compare-4.5 {rise and fall swapped fail} -body {
    compare::verdict [centre_rows zr_inv_4 Y 75.0 70.0]
} -returnCodes error -result {compare: outside the Liberty bound: zr_inv_4 rise 75.0 ps, Liberty 70.0 ps, +7.1%, bound 3%; zr_inv_4 fall 70.0 ps, Liberty 75.0 ps, -6.7%, bound 3%; zr_inv_4 rise/fall 1.071, Liberty 0.933, +14.8%, bound 3%}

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
    compare::liberty_rows [compare_case small.lib] zr_inv_4 A Y {rise 70.0} 0.055 0.055 {delay 3.0 ratio 3.0}
} -returnCodes error -result {compare: zr_inv_4: no measured fall delay}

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
} -result {{66.1 70.0} 1 13.5 6 1 {}}

cleanupTests
