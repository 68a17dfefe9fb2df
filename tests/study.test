# Transient study deck tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spec.tcl]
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

# Leave no globals behind for the test files that follow in this interpreter
foreach name {chain cells stages expected counts count node cell line delay rise fall flat width} {
    unset -nocomplain $name
}
cleanupTests
