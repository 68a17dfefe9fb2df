# Pin access check tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root audit pins.tcl]
source [file join $root tests faults move_pin.tcl]
spec::load
set scratch [makeDirectory pins_scratch]
set cases [file join $root tests cases pins]
set tlef [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
set tech [pins::read_tech $tlef]
set row_cells {zr_inv_4 zr_buf_8 zr_clkbuf_16 zr_tiehilo_1 zr_tap_1 zr_fill_1}

# A one-pin cell with rails, its pin on the GDS net of the same name
proc cell_with {rects {extra_met1 {}} {net A}} {
    set lef [dict create pins [dict create \
        A [dict create use SIGNAL direction INPUT rects [dict create li1 $rects]] \
        VGND [dict create use GROUND direction INOUT rects [dict create met1 {{0 -480 2300 480}}]] \
        VPWR [dict create use POWER direction INOUT rects [dict create met1 {{0 4960 2300 5920}}]]] \
        obs [expr {[llength $extra_met1] ? [dict create met1 $extra_met1] : {}}]]
    set nets [lmap rect $rects {list $rect [list $net]}]
    return [pins::check zq_cell $lef $::tech $nets]
}

# the tall pin of zr_inv_4's A: x 0.605 to 0.775 um on the x track at 0.69 um, and one crossing at y 1.19 um
set tall {605 845 775 1535}

test pins-1.1 {a tall pin centred on its x track passes with its one crossing} -body {
    cell_with [list $tall]
} -result {{{pin zq_cell A on 1}} {}}

foreach {name steps} {1.2 +1 1.3 -1} {
    test pins-$name "a tall pin $steps step across its width fails" -body {
        set shift [expr {5 * $steps}]
        lindex [cell_with [list [list [expr {605 + $shift}] 845 [expr {775 + $shift}] 1535]]] 1 0
    } -match glob -result "zq_cell A rectangle 1 *: centre x *, [pins::steps [expr {5 * $steps}]] off the x track at 0.690 um"
}

# a wide pin on the y track at 1.19 um from x 0.605 to 1.695 um takes three crossings
test pins-1.4 {a wide pin centred on its y track passes} -body {
    cell_with {{605 1105 1695 1275}}
} -result {{{pin zq_cell A on 3}} {}}

foreach {name steps} {1.5 +1 1.6 -1} {
    test pins-$name "a wide pin $steps step across its width fails" -body {
        set shift [expr {5 * $steps}]
        lindex [cell_with [list [list 605 [expr {1105 + $shift}] 1695 [expr {1275 + $shift}]]]] 1 0
    } -match glob -result "zq_cell A rectangle 1 *: centre y *, [pins::steps [expr {5 * $steps}]] off the y track at 1.190 um"
}

test pins-1.7 {a square pin on a crossing passes, and one step off it fails} -body {
    list [cell_with {{605 1105 775 1275}}] [llength [lindex [cell_with {{610 1105 780 1275}}] 1]]
} -result {{{{pin zq_cell A on 1}} {}} 2}

test pins-1.8 {an L-shaped pin moved one step along its foot fails on both upright pieces} -body {
    lassign [cell_with {{610 1275 780 2555} {610 1105 1700 1275} {610 845 780 1105}}] lines findings
    list $lines [lmap finding $findings {lindex [split $finding :] 0}]
} -result {{{pin zq_cell A off 2}} {{zq_cell A rectangle 1 (x 0.610 to 0.780 um, y 1.275 to 2.555 um)} {zq_cell A rectangle 3 (x 0.610 to 0.780 um, y 0.845 to 1.105 um)}}}

test pins-1.9 {unequal offsets are each reported, in both orders} -body {
    set first [cell_with {{610 845 780 1535} {1515 845 1685 1535}}]
    set second [cell_with {{1515 845 1685 1535} {610 845 780 1535}}]
    set offsets {}
    foreach result [list $first $second] {
        set found {}
        foreach finding [lsearch -all -inline [lindex $result 1] "*off the x track*"] {
            lappend found [lindex [regexp -inline {[+-]\d+ steps?} $finding] 0]
        }
        lappend offsets [lsort $found]
    }
    set offsets
} -result {{{+1 step} {-2 steps}} {{+1 step} {-2 steps}}}

# the L1M1_PR pad reaches 0.115 um above the crossing at 1.19 um, to 1.305 um, and met1 needs 0.14 um
test pins-2.1 {other met1 0.135 um from the pad leaves no crossing} -body {
    cell_with [list $tall] {{0 1440 2300 1740}}
} -result {{{pin zq_cell A on 0}} {{zq_cell A: no track crossing takes an L1M1 via with its met1 pad clear}}}

test pins-2.2 {other met1 exactly 0.140 um from the pad passes} -body {
    cell_with [list $tall] {{0 1445 2300 1745}}
} -result {{{pin zq_cell A on 1}} {}}

test pins-2.3 {met1 3 um wide needs 0.28 um} -body {
    list [lindex [cell_with [list $tall] {{0 1580 3000 4580}}] 0] [lindex [cell_with [list $tall] {{0 1585 3000 4585}}] 0]
} -result {{{pin zq_cell A on 0}} {{pin zq_cell A on 1}}}

test pins-2.4 {the pin's own met1 does not block its pad} -body {
    set lef [dict create pins [dict create \
        A [dict create use SIGNAL direction INPUT rects [dict create li1 [list $tall] met1 {{500 1100 900 1300}}]]] obs {}]
    pins::check zq_cell $lef $tech [list [list $tall A]]
} -result {{{pin zq_cell A on 1}} {}}

test pins-2.5 {a via whose li1 would stick out of the pin is not counted} -body {
    cell_with {{605 1110 775 1535}}
} -result {{{pin zq_cell A on 0}} {{zq_cell A: no track crossing takes an L1M1 via with its met1 pad clear}}}

# nets and inputs that must fail
test pins-3.1 {a pin with no li1 rectangle fails} -body {
    set lef [dict create pins [dict create A [dict create use SIGNAL direction INPUT rects [dict create met1 {{0 0 170 170}}]]] obs {}]
    pins::check zq_cell $lef $tech {}
} -result {{{pin zq_cell A on 0}} {{zq_cell A: no li1 rectangle in the LEF}}}

test pins-3.2 {a rectangle on another GDS net fails} -body {
    lindex [cell_with [list $tall] {} Y] 1
} -result {{zq_cell A rectangle 1 (x 0.605 to 0.775 um, y 0.845 to 1.535 um): lies on the GDS net Y, not A}}

test pins-3.3 {a rectangle with no GDS li1 under it fails} -body {
    set lef [dict create pins [dict create A [dict create use SIGNAL direction INPUT rects [dict create li1 [list $tall]]]] obs {}]
    lindex [pins::check zq_cell $lef $tech {}] 1
} -result {{zq_cell A rectangle 1 (x 0.605 to 0.775 um, y 0.845 to 1.535 um): no li1 under it in the GDS}}

test pins-3.4 {supply and body pins are not judged} -body {
    set lef [dict create pins [dict create VGND [dict create use GROUND direction INOUT rects [dict create met1 {{0 -480 2300 480}}]]] obs {}]
    pins::check zq_cell $lef $tech {}
} -result {{} {}}

test pins-3.4a {a clock pin fails until the check judges clocks} -body {
    set lef [dict create pins [dict create CLK [dict create use CLOCK direction INPUT rects [dict create li1 [list $tall]]]] obs {}]
    pins::check zq_cell $lef $tech {}
} -returnCodes error -result {pins: pin CLK of zq_cell has USE 'CLOCK', which the check does not judge}

test pins-3.4b {a pin without USE fails} -body {
    set lef [dict create pins [dict create A [dict create use "" direction INPUT rects [dict create li1 [list $tall]]]] obs {}]
    pins::check zq_cell $lef $tech {}
} -returnCodes error -result {pins: pin A of zq_cell has USE '', which the check does not judge}

test pins-3.4c {a centre halfway between two tracks is measured from the lower one} -body {
    list [pins::track_offset 920 230 460] [pins::track_offset 919 230 460] [pins::track_offset 921 230 460]
} -result {230 229 -229}

test pins-3.5 {a garbled RECT fails} -body {
    pins::read_lef [file join $cases garbled_rect.lef] zq_cell
} -returnCodes error -match glob -result {pins: unreadable RECT at line 12 of */garbled_rect.lef: RECT 0.605 0.845 0.775 ;}

test pins-3.6 {a LEF without the macro fails} -body {
    pins::read_lef [file join $cases garbled_rect.lef] zq_other
} -returnCodes error -match glob -result {pins: */garbled_rect.lef holds no complete MACRO zq_other}

test pins-3.7 {a missing LEF fails} -body {
    pins::read_lef [file join $cases none.lef] zq_cell
} -returnCodes error -match glob -result {pins: cannot read */none.lef}

test pins-3.8 {a polygon pin fails} -body {
    pins::read_lef [file join $cases polygon.lef] zq_cell
} -returnCodes error -match glob -result {pins: POLYGON at line 12 of */polygon.lef, which the check does not read}

test pins-3.9 {a technology LEF without L1M1 vias fails} -body {
    pins::read_tech [file join $cases no_via.tlef]
} -returnCodes error -match glob -result {pins: */no_via.tlef defines no L1M1 via}

test pins-3.10 {the kit's technology LEF gives five L1M1 vias and two met1 spacings} -body {
    list [lsort [dict keys [dict get $tech vias]]] [dict get $tech spacing] [dict get $tech vias L1M1_PR met1]
} -result {{L1M1_PR L1M1_PR_C L1M1_PR_M L1M1_PR_MR L1M1_PR_R} {{0 140} {3000 280}} {-145 -115 145 115}}

# the built cells and the GDS nets
proc pins_command {args} {
    set status 0
    if {[catch {exec tclsh [file join $::root audit pins.tcl] {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    return [list $status [lsearch -all -inline -not [split $output \n] "child process exited abnormally"]]
}

test pins-4.1 {every signal pin of the built cells is on track with crossings that take the via} -body {
    pins_command -out [file join $scratch built] {*}$row_cells
} -result [list 0 [list {pins: pin zr_inv_4 A on 1} {pins: pin zr_inv_4 Y on 18} {pins: zr_inv_4: clean} \
    {pins: pin zr_buf_8 A on 1} {pins: pin zr_buf_8 X on 28} {pins: zr_buf_8: clean} \
    {pins: pin zr_clkbuf_16 A on 1} {pins: pin zr_clkbuf_16 X on 59} {pins: zr_clkbuf_16: clean} \
    {pins: pin zr_tiehilo_1 HI on 4} {pins: pin zr_tiehilo_1 LO on 4} {pins: zr_tiehilo_1: clean} \
    {pins: zr_tap_1: clean} {pins: zr_fill_1: clean}]]

test pins-4.2 {the GDS nets of zr_inv_4 name both li1 columns of Y} -body {
    set nets [pins::gds_nets [gds::read [file join $root build gds zr_inv_4.gds] zr_inv_4]]
    lsort -unique [lmap net $nets {expr {[lindex $net 0 0] in {605 1525} && [lindex $net 0 1] >= 1710 ? [lindex $net 1] : [continue]}}]
} -result Y

test pins-4.3 {a truncated GDS fails with exit 2} -body {
    set folder [file join $scratch cut]
    file mkdir $folder
    set channel [open [file join $root build gds zr_inv_4.gds] rb]
    set data [read $channel]
    close $channel
    set channel [open [file join $folder zr_inv_4.gds] wb]
    puts -nonewline $channel [string range $data 0 end-100]
    close $channel
    pins_command -gds $folder -out [file join $scratch cut_out] zr_inv_4
} -match glob -result {2 {{pins: zr_inv_4: gds: */cut/zr_inv_4.gds *}}}

test pins-4.4 {a missing technology LEF fails with exit 2} -body {
    pins_command -tlef [file join $scratch none.tlef] zr_inv_4
} -match glob -result {2 {{pins: cannot read */none.tlef}}}

test pins-4.5 {no cell named fails} -body {
    pins_command
} -result {2 {{pins: name at least one cell}}}

# faults on copies of the layouts
proc fresh_copy {} {
    set copy [file join $::scratch project]
    file delete -force $copy
    file mkdir $copy
    foreach item {Makefile audit cells magic scripts tcl signoff tests} {
        file copy [file join $::root $item] $copy
    }
    file mkdir [file join $copy build]
    foreach folder {gds lef} {
        file copy [file join $::root build $folder] [file join $copy build $folder]
    }
    return $copy
}

# Run a fault's build and command in a fresh copy
proc fault_run {build command} {
    set copy [fresh_copy]
    set here [pwd]
    cd $copy
    set built [catch {exec {*}$build 2>@1} output]
    set status 0
    if {!$built && [catch {exec {*}$command 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    cd $here
    if {$built} {
        error "cannot build '$build': $output"
    }
    return [list $status [lsearch -all -inline -glob [split $output \n] "pins: *"]]
}

set number 0
foreach fault [dict get [spec::read [file join $root signoff zora.toml]] fault] {
    if {![dict exists $fault command] || ![string match "*pin*" [dict get $fault command]]} {
        continue
    }
    incr number
    test pins-5.$number "fault [dict get $fault name] fails its pin alone" -body {
        puts "    fault [dict get $fault name]"
        lassign [fault_run [dict get $fault build] [dict get $fault command]] status lines
        set pin [lindex [dict get $fault says] 1]
        set bad [lsearch -all -inline -regexp $lines {^pins: pin \S+ \S+ off}]
        set named [lsearch -all -inline -glob $lines "*[dict get $fault says]*"]
        list $status [llength $bad] [regexp " $pin off " [lindex $bad 0]] [expr {[llength $named] > 0}]
    } -result {1 1 1 1}
}

test pins-5.4 {the L-shaped test cell on track passes} -body {
    set status [catch {exec tclsh [file join $root tests pin_cases.tcl] zq_ell_1 2>@1} output]
    list $status [lsearch -all -inline -glob [split $output \n] "pins: *"]
} -result {0 {{pins: pin zq_ell_1 A on 6} {pins: zq_ell_1: clean}}}

# window mover inputs
test pins-6.1 {the mover takes only shapes wholly inside the window} -body {
    set text "magscale 1 2\nrect 121 169 155 221\nrect 115 215 161 261\nflabel locali 121 169 155 307 0 A\n"
    lassign [move_pin::apply $text {121 169 155 307} 1 0] moved count
    list [lrange [split $moved \n] 1 3] $count
} -result {{{rect 122 169 156 221} {rect 115 215 161 261} {flabel locali 122 169 156 307 0 A}} 2}

test pins-6.2 {an empty window fails} -body {
    move_pin::apply "magscale 1 2\nrect 0 0 10 10\n" {20 20 30 30} 1 0
} -returnCodes error -result {move_pin: no shape inside the window 20 20 30 30}

# summary line of a cell
test pins-7.1 {one finding reads singular, two plural, none clean} -body {
    list [pins::verdict zr_inv_4 1] [pins::verdict zr_inv_4 2] [pins::verdict zr_inv_4 0]
} -result {{zr_inv_4: 1 finding} {zr_inv_4: 2 findings} {zr_inv_4: clean}}

cleanupTests
