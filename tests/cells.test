# Cell behaviour tests on extracted netlists

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spec.tcl]
source [file join $root tcl ngspice.tcl]
spec::load
set scratch [makeDirectory cells_scratch]
ngspice::prepare $scratch

# Write a tie cell deck of one corner, started from the given node levels
proc tie_deck {name corner supply start} {
    global root env scratch
    set vdd [dict get $corner vdd]
    set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set netlist [file join $root build extracted zr_tiehilo_1.spice]
    if {![file isfile $netlist]} {
        error "no extracted netlist $netlist; run make extract"
    }
    set levels [lmap {node level} $start {format "v(%s)=%s" $node [expr {$level * $vdd}]}]
    set lines [list "* zr_tiehilo_1 $name at [dict get $corner name]" \
        ".lib \"$models\" [dict get $corner process]" ".include \"$netlist\"" ".temp [dict get $corner temp]" \
        "Vpwr vpwr 0 [string map [list @ $vdd] $supply]" \
        "Xdut hi lo 0 0 vpwr vpwr zr_tiehilo_1" "Chi hi 0 5f" "Clo lo 0 5f"]
    if {[llength $levels]} {
        lappend lines ".ic [join $levels]"
    }
    lappend lines ".control" "tran 1p 5n [expr {[llength $levels] ? {uic} : {}}]" \
        "meas tran hi find v(hi) at=5n" "meas tran lo find v(lo) at=5n" \
        "echo \"RESULT hi=\$&hi lo=\$&lo\"" ".endc" ".end"
    set deck ${name}_[dict get $corner name].spice
    set channel [open [file join $scratch $deck] w]
    puts $channel [join $lines \n]
    close $channel
    return [dict create deck $deck count 1 vdd $vdd]
}

# Run one deck a corner and give the outputs as shares of the supply
proc tie_levels {name supply start} {
    set jobs [lmap corner [spec::corners] {tie_deck $name $corner $supply $start}]
    set results [ngspice::run $::scratch $jobs]
    set levels {}
    foreach job $jobs {
        set record [lindex [dict get $results [dict get $job deck]] 0]
        set vdd [dict get $job vdd]
        lappend levels [expr {[dict get $record hi] > 0.9 * $vdd}] [expr {[dict get $record lo] < 0.1 * $vdd}]
    }
    return $levels
}

test cells-1.1 {the tie cell's outputs reach their rails after the supply ramps up, at every corner} -body {
    tie_levels powerup "PWL(0 0 1n @)" {}
} -result {1 1 1 1}

# A cross-coupled tie stays flipped for over 100 us at tt; this one has one stable state
test cells-1.2 {the tie cell returns from every node flipped within 5 ns, at every corner} -body {
    tie_levels flipped @ {hi 0 lo 1 xdut.ng 1 xdut.pg 0}
} -result {1 1 1 1}

cleanupTests
