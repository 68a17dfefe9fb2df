# View writer tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spec.tcl]
source [file join $root tcl gds.tcl]
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set scratch [makeDirectory views_scratch]

# Run the view writer on one cell and return its status and last message
proc views {cell {cells ""}} {
    set environment [list CELL=$cell ZORA_BUILD=[file join $::scratch build]]
    if {$cells ne ""} {
        lappend environment ZORA_CELLS=$cells
    }
    set status [catch {
        exec env {*}$environment magic -dnull -noconsole -rcfile $::magicrc \
            [file join $::root magic views.tcl] </dev/null 2>@1
    } output]
    set messages [lsearch -all -inline -regexp [split $output \n] {^views: }]
    return [list $status [lindex $messages end]]
}

proc case_folder {} {
    return [file join $::root tests cases views]
}

# Read the rectangles of a flat GDS structure as {layer datatype x1 y1 x2 y2} in nm
proc gds_rects {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set rects {}
    set offset 0
    while {$offset < [string length $data]} {
        binary scan $data @${offset}Sucucu length type datatype
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        switch $type {
            13 { binary scan $body S layer }
            14 { binary scan $body S kind }
            16 {
                binary scan $body I* points
                set xs {}
                set ys {}
                foreach {x y} $points {
                    lappend xs $x
                    lappend ys $y
                }
                lappend rects [list $layer $kind [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                    [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
            }
        }
        if {$length < 4} {
            error "bad record at $offset"
        }
        incr offset $length
    }
    return $rects
}

# frame checks
test views-1.1 {missing layout fails with the cell name} -body {
    views zr_nothing [case_folder]
} -result {1 {views: zr_nothing: cannot read */zr_nothing/zr_nothing.mag}} -match glob

test views-1.2 {height one grid step over the template fails} -body {
    views zr_tall [case_folder]
} -result {1 {views: zr_tall: height 5.445 um, the template is 5.44 um}}

test views-1.3 {width one grid step short of a site fails} -body {
    views zr_narrow [case_folder]
} -result {1 {views: zr_narrow: width 0.455 um is not a whole number of 0.46 um sites}}

test views-1.4 {layout with no FIXED_BBOX fails} -body {
    views zr_nobox [case_folder]
} -result {1 {views: zr_nobox: no FIXED_BBOX in */zr_nobox.mag}} -match glob

test views-1.5 {no cell named fails} -body {
    set status [catch {
        exec env CELL= magic -dnull -noconsole -rcfile $::magicrc [file join $::root magic views.tcl] </dev/null 2>@1
    } output]
    list $status [string match "*views: set CELL*" $output]
} -result {1 1}

# written views
test views-2.1 {inverter views are all written} -body {
    set result [views zr_inv_4]
    set build [file join $scratch build]
    lappend result [file exists [file join $build gds zr_inv_4.gds]] \
        [file exists [file join $build lef zr_inv_4.lef]] \
        [file exists [file join $build cdl zr_inv_4.cdl]] \
        [file exists [file join $build ext zr_inv_4.spice]]
} -result {0 {views: zr_inv_4 written} 1 1 1 1}

test views-2.5 {the LEF keeps its header but not the obsolete NOWIREEXTENSIONATPIN} -body {
    set channel [open [file join $scratch build lef zr_inv_4.lef] r]
    set text [read $channel]
    close $channel
    list [regexp -line {^VERSION 5.7 ;$} $text] [regexp {NOWIREEXTENSIONATPIN} $text] [regexp {MACRO zr_inv_4} $text]
} -result {1 0 1}

test views-2.2 {logic profile: nsdm below the seam, psdm above, side to side} -body {
    gds_rects [file join $scratch build work zr_inv_4 zr_inv_4_implants.gds]
} -result {{93 44 0 -190 2300 2720} {94 20 0 2720 2300 5630}}

test views-2.3 {tap profile is reversed and stops one implant spacing short of the seam} -body {
    views zr_tap_1
    gds_rects [file join $scratch build work zr_tap_1 zr_tap_1_implants.gds]
} -result {{94 20 0 -190 460 2340} {93 44 0 3100 460 5630}}

test views-2.4 {a failed run leaves no old view behind} -body {
    set build [file join $scratch build]
    file mkdir [file join $build gds]
    close [open [file join $build gds zr_tall.gds] w]
    views zr_tall [case_folder]
    file exists [file join $build gds zr_tall.gds]
} -result 0

# CDL view
# Read the lines of a file
proc file_lines {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# Match a layout netlist against the schematic with netgen and the kit's setup
proc netgen_match {layout schematic cell} {
    set setup [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
    set report [file join $::scratch netgen_$cell.txt]
    file delete $report
    if {[catch {
        exec netgen -batch lvs [list $layout $cell] [list $schematic $cell] $setup $report </dev/null 2>@1
    } output]} {
        return "netgen failed: $output"
    }
    if {![file exists $report]} {
        return "netgen wrote no report"
    }
    set text [join [file_lines $report] \n]
    if {[regexp -line {^Netlists match uniquely\.$} $text] && [regexp -line {^Final result: Circuits match uniquely\.$} $text]} {
        return match
    }
    return "no clean match"
}

set schematic [file join $root cells zr_inv_4 zr_inv_4.spice]
set cdl [file join $scratch build cdl zr_inv_4.cdl]

test views-3.1 {the CDL starts with Magic's CDL header} -body {
    lindex [file_lines $cdl] 0
} -match glob -result {* CDL file created from zr_inv_4.ext*}

test views-3.2 {the CDL has the six ports in the schematic's order} -body {
    set layout [lsearch -inline -regexp [file_lines $cdl] {^\.subckt }]
    set source [lsearch -inline -regexp [file_lines $schematic] {^\.subckt }]
    list [lrange $layout 2 end] [expr {[lrange $layout 2 end] eq [lrange $source 2 end]}]
} -result {{A VGND VNB VPB VPWR Y} 1}

test views-3.3 {every schematic device is a CDL call with the slash} -body {
    set counts {}
    foreach model {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8} {
        set source [llength [lsearch -all -regexp [file_lines $schematic] "^X\\S+ .* $model "]]
        set layout [llength [lsearch -all -regexp [file_lines $cdl] "^X\\S+ \\S+ \\S+ \\S+ \\S+ / $model "]]
        lappend counts $source $layout
    }
    set counts
} -result {4 4 4 4}

test views-3.4 {netgen matches the CDL with the schematic} -body {
    netgen_match $cdl $schematic zr_inv_4
} -result match

test views-3.5 {a CDL with one device missing fails the match} -body {
    set lines [file_lines $cdl]
    set index [lsearch -regexp $lines {^X\S+ .* / sky130_fd_pr__pfet_01v8 }]
    set short [file join $scratch short.cdl]
    set channel [open $short w]
    puts $channel [join [lreplace $lines $index $index] \n]
    close $channel
    netgen_match $short $schematic zr_inv_4
} -result {no clean match}

# GDS writer
# Decode a GDSII eight-byte real
proc real8_value {bytes} {
    binary scan $bytes Wu word
    set sign [expr {$word >> 63}]
    set exponent [expr {($word >> 56) & 0x7f}]
    set mantissa [expr {$word & 0xffffffffffffff}]
    set value [expr {$mantissa / 72057594037927936.0 * 16.0 ** ($exponent - 64)}]
    return [expr {$sign ? -$value : $value}]
}

test gds-1.1 {units encode as GDSII reals within one part in 1e15} -body {
    set result {}
    foreach value {0.001 1e-9 5.44 123456.789} {
        set bytes [gds::real8 $value]
        binary scan $bytes H2 head
        lappend result $head [expr {abs([real8_value $bytes] / $value - 1) < 1e-15}]
    }
    set result
} -result {3e 1 39 1 41 1 45 1}

test gds-1.2 {negative and zero reals} -body {
    binary scan [gds::real8 -1.0][gds::real8 0] H16H16 minus zero
    list $minus $zero
} -result {c110000000000000 0000000000000000}

test gds-1.3 {odd-length names are padded} -body {
    set path [file join $scratch odd.gds]
    gds::write $path abc {{93 44 0 0 1 1}}
    gds_rects $path
} -result {{93 44 0 0 1000 1000}}

cleanupTests
