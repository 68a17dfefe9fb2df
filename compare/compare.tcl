# Kit twin bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
source [file join $root tcl liberty.tcl]
source [file join $root tcl kit.tcl]
source [file join $root tcl models.tcl]

namespace eval compare {
    variable root $::root

    # zr cell, its twin in the kit and the arc of both
    variable pairs {
        zr_inv_4     {twin sky130_fd_sc_hd__inv_4     input A output Y sense negative_unate}
        zr_buf_8     {twin sky130_fd_sc_hd__buf_8     input A output X sense positive_unate}
        zr_clkbuf_16 {twin sky130_fd_sc_hd__clkbuf_16 input A output X sense positive_unate}
        zr_tiehilo_1 {twin sky130_fd_sc_hd__conb_1    input "" output "" ties {HI 1 LO 0}}
    }

    # input transition 20 to 80%, the specify point named by the zr Liberty comment, ns
    variable slew_ns 0.0531329
    variable fixed_load_pf 0.05
    variable fanout 4

    # transient: first edge, window after each edge and largest step, ns
    variable start_ns 0.1
    variable window_ns 2.0
    variable step_ns 0.001

    # delay at 50% of the supply, slew from 20 to 80%
    variable delay_share 0.5
    variable slew_low 0.2
    variable slew_high 0.8

    # Liberty cross-check at tt, percent off the table, by side and figure
    variable bounds {
        zr {delay 3.0 delay_ratio 3.0 slew 4.0 slew_ratio 4.0 energy 5.0 energy_ratio 5.0 capacitance 2.0 leakage 5.0}
        kit {delay 20.0 delay_ratio 10.0 capacitance 20.0}
    }

    # Liberty group, table name and scale to ps or fJ of each two-edge figure
    variable tables {
        delay {timing cell_%s 1e3}
        slew {timing %s_transition 1e3}
        energy {internal_power %s_power 1e3}
    }

    # kit views
    variable kit_liberty {sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib}
    variable kit_lef {sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef}

    # Liberty text by path
    variable texts {}
}

# Stop with a message
proc compare::fail {message} {
    puts stderr "compare: $message"
    exit 1
}

# Format a number for a deck
proc compare::number {value} {
    return [format %.6g $value]
}

# Look up the pair of a zr cell
proc compare::pair {name} {
    variable pairs
    if {![dict exists $pairs $name]} {
        error "compare: no pair for $name (pairs: [join [dict keys $pairs] {, }])"
    }
    return [dict get $pairs $name]
}

# Ports a cell of the pair must have
proc compare::ports {entry} {
    set ports {VGND VNB VPB VPWR}
    if {[dict get $entry input] ne ""} {
        lappend ports [dict get $entry input] [dict get $entry output]
    } else {
        lappend ports {*}[dict keys [dict get $entry ties]]
    }
    return [lsort $ports]
}

# Kit file under PDK_ROOT
proc compare::kit_path {parts} {
    if {[catch {kit::path $parts} path]} {
        error "compare: $path"
    }
    return $path
}

# Default views of a pair, with the kit netlist in FOLDER
proc compare::paths {name folder} {
    variable root
    variable kit_lef
    set twin [dict get [pair $name] twin]
    return [dict create \
        zr_netlist [file join $root build extracted $name.spice] \
        kit_netlist [file join $folder extracted $twin.spice] \
        zr_lef [file join $root build lef $name.lef] \
        kit_lef [kit_path $kit_lef] \
        zr_liberty [file join $root lib zora_tt_025C_1v80.lib]]
}

# Extract the kit twin and move its netlist out of build/extracted
proc compare::extract_twin {twin folder} {
    variable root
    if {[catch {kit::extract $root [list $twin] [file join $folder extracted] 1} message]} {
        error "compare: $twin: $message"
    }
    return [file join $folder extracted $twin.spice]
}

# Check the views of one pair and read their ports and areas
proc compare::describe {name paths} {
    set entry [pair $name]
    set twin [dict get $entry twin]
    set description [dict create name $name entry $entry cells [dict create zr $name kit $twin]]
    foreach side {zr kit} cell [list $name $twin] {
        set netlist [dict get $paths ${side}_netlist]
        set lef [dict get $paths ${side}_lef]
        if {![file isfile $netlist]} {
            error "compare: $cell: no netlist $netlist"
        }
        if {![file isfile $lef]} {
            error "compare: $cell: no LEF $lef"
        }
        if {[catch {char::read_ports $netlist $cell} ports]} {
            error "compare: $cell: [string map {{char: } {}} $ports]"
        }
        if {[lsort $ports] ne [ports $entry]} {
            error "compare: $cell: ports $ports in $netlist, expected [ports $entry]"
        }
        if {[catch {char::read_area $lef $cell} area]} {
            error "compare: $cell: [string map {{char: } {}} $area]"
        }
        dict set description $side [dict create cell $cell netlist $netlist ports $ports area $area]
    }
    return $description
}

# Node of a port of one side
proc compare::node {side port} {
    switch -- $port {
        VPWR - VPB {return ${side}_pwr}
        VGND - VNB {return 0}
        default {return ${side}_[string tolower $port]}
    }
}

# Output edges for an input rise, then an input fall
proc compare::edges {entry} {
    if {[dict get $entry sense] eq "positive_unate"} {
        return {rise fall}
    }
    return {fall rise}
}

# Input states and the expected output levels in each
proc compare::states {entry} {
    if {[dict get $entry input] eq ""} {
        return [list [dict create levels [dict get $entry ties]]]
    }
    set states {}
    foreach value {0 1} {
        set level [expr {[dict get $entry sense] eq "positive_unate" ? $value : !$value}]
        lappend states [dict create value $value levels [dict create [dict get $entry output] $level]]
    }
    return $states
}

# Times of the transient, ns
proc compare::timing {} {
    variable slew_ns
    variable start_ns
    variable window_ns
    variable slew_low
    variable slew_high
    set ramp [expr {$slew_ns / ($slew_high - $slew_low)}]
    set first $start_ns
    set second [expr {$first + $window_ns}]
    set stop [expr {$second + $window_ns}]
    return [dict create ramp $ramp first $first second $second stop $stop width [expr {$window_ns - $ramp}]]
}

# Write the deck of one pair at one corner and return its job
proc compare::deck {folder description corner} {
    variable fixed_load_pf
    variable fanout
    variable step_ns
    variable window_ns
    variable delay_share
    variable slew_low
    variable slew_high
    set name [dict get $description name]
    set entry [dict get $description entry]
    set corner_name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set input [dict get $entry input]
    set netlists [lmap side {zr kit} {dict get $description $side netlist}]
    set models [models::include $corner $netlists]

    # Models, both cells and the supplies
    set deck ${name}_$corner_name.spice
    set lines [list "* $name beside [dict get $description kit cell], corner $corner_name" "" \
        "* models and cells" \
        ".include \"$models\""]
    foreach netlist $netlists {
        lappend lines ".include \"$netlist\""
    }
    lappend lines ".temp [dict get $corner temp]" "" "* supplies, one a cell"
    foreach side {zr kit} {
        lappend lines "V${side}_pwr ${side}_pwr 0 $vdd"
    }

    # Same ramp into each cell from a source of its own, so that each input charge is apart
    set times [timing]
    if {$input ne ""} {
        lappend lines "" "* inputs"
        foreach side {zr kit} {
            lappend lines "V[node $side $input] [node $side $input] 0 DC 0 PULSE(0 $vdd\
[number [dict get $times first]]n [number [dict get $times ramp]]n [number [dict get $times ramp]]n\
[number [dict get $times width]]n 100n)"
        }
    }
    lappend lines "" "* cells and loads"
    foreach side {zr kit} {
        set instance X$side
        foreach port [dict get $description $side ports] {
            append instance " " [node $side $port]
        }
        lappend lines "$instance [dict get $description $side cell]"
    }
    if {$input ne ""} {
        foreach side {zr kit} {
            lappend lines "C${side}_load [node $side [dict get $entry output]] 0 [number [expr {$fixed_load_pf * 1e-12}]]"
        }
    }
    lappend lines "" ".control"

    # Fixed load, then four times the zr input capacitance of the first pass
    set states [states $entry]
    set count [llength $states]
    if {$input ne ""} {
        incr count 2
        set half [number [expr {$delay_share * $vdd}]]
        set low [number [expr {$slew_low * $vdd}]]
        set high [number [expr {$slew_high * $vdd}]]
        set edges [edges $entry]
        foreach pass {1 2} {
            if {$pass == 2} {
                lappend lines "* load of [number $fanout] times the zr input capacitance" \
                    "let fanout_load = $fanout * (abs(zr_input1) + abs(zr_input2)) / 2 / $vdd" \
                    "alter czr_load = \$&fanout_load" "alter ckit_load = \$&fanout_load"
            } else {
                lappend lines "* fixed load"
            }
            lappend lines "tran [number [expr {$step_ns / 5.0}]]n [number [dict get $times stop]]n 0 [number $step_ns]n"
            set result "RESULT pass=$pass"
            foreach side {zr kit} {
                set in [node $side $input]
                set out [node $side [dict get $entry output]]
                lappend lines "let ${side}_load = @c${side}_load\[capacitance\]"
                append result " ${side}_load=\$&${side}_load"
                foreach edge {1 2} direction {rise fall} outgoing $edges \
                        from [list [dict get $times first] [dict get $times second]] \
                        to [list [dict get $times second] [dict get $times stop]] {
                    set tail [expr {$to - 0.1 * $window_ns}]
                    if {$outgoing eq "rise"} {
                        set trigger "trig v($out) val=$low rise=1 targ v($out) val=$high rise=1"
                    } else {
                        set trigger "trig v($out) val=$high fall=1 targ v($out) val=$low fall=1"
                    }
                    set measure ${side}_%s$edge
                    lappend lines \
                        "meas tran [format $measure delay] trig v($in) val=$half $direction=1 targ v($out) val=$half $outgoing=1" \
                        "meas tran [format $measure slew] $trigger" \
                        "meas tran [format $measure supply] integ i(v${side}_pwr) from=[number $from]n to=[number $to]n" \
                        "meas tran [format $measure input] integ i(v$in) from=[number $from]n to=[number $to]n" \
                        "meas tran [format $measure leak] avg i(v${side}_pwr) from=[number $tail]n to=[number $to]n" \
                        "meas tran [format $measure end] find v($out) at=[number $to]n"
                    foreach figure {delay slew supply input leak end} {
                        set key [format $measure $figure]
                        append result " $key=\$&$key"
                    }
                }
            }
            lappend lines "echo \"$result\""
        }
    }

    # Leakage of each input state, after the transients, which take the ramp and not the DC value.
    # The default gmin of 1e-12 S alone draws about 14 pW at tt through 8 devices, more than the kit
    # inverter's whole leakage with A low, so the operating points run with gmin at 1e-15 S.
    lappend lines "* leakage" "option gmin=1e-15"
    set index 0
    foreach state $states {
        lappend lines "* state $index"
        if {$input ne ""} {
            foreach side {zr kit} {
                lappend lines "alter v[node $side $input] dc [expr {[dict get $state value] ? $vdd : 0}]"
            }
        }
        lappend lines "op"
        set result "RESULT state=$index"
        foreach side {zr kit} {
            lappend lines "let ${side}_power = -i(v${side}_pwr) * $vdd"
            append result " ${side}_power=\$&${side}_power"
            foreach output [dict keys [dict get $state levels]] {
                set key ${side}_level_[string tolower $output]
                lappend lines "let $key = v([node $side $output])"
                append result " $key=\$&$key"
            }
        }
        lappend lines "echo \"$result\""
        incr index
    }
    lappend lines ".endc" ".end"
    set channel [open [file join $folder $deck] w]
    puts $channel [join $lines \n]
    close $channel
    return [dict create deck $deck check compare::check count $count pair $name corner $corner_name \
        vdd $vdd entry $entry states $states]
}

# Keys that one result line must hold
proc compare::keys {job record} {
    set entry [dict get $job entry]
    if {[dict exists $record state]} {
        set keys {state}
        set index [dict get $record state]
        if {![string is integer -strict $index] || $index < 0 || $index >= [llength [dict get $job states]]} {
            error "[dict get $job deck]: no input state '$index'"
        }
        foreach side {zr kit} {
            lappend keys ${side}_power
            foreach output [dict keys [dict get [lindex [dict get $job states] $index] levels]] {
                lappend keys ${side}_level_[string tolower $output]
            }
        }
        return $keys
    }
    if {[dict exists $record pass]} {
        if {[dict get $entry input] eq ""} {
            error "[dict get $job deck]: a transient result for a cell with no input"
        }
        set keys {pass}
        foreach side {zr kit} {
            lappend keys ${side}_load
            foreach edge {1 2} {
                foreach figure {delay slew supply input leak end} {
                    lappend keys ${side}_$figure$edge
                }
            }
        }
        return $keys
    }
    error "[dict get $job deck]: a result line with neither state nor pass"
}

# Check one result line and turn it into figures: ps, fF, fJ and nW
proc compare::check {job record failures} {
    variable window_ns
    set deck [dict get $job deck]
    dict set job keys [keys $job $record]
    set record [ngspice::numbers $job $record $failures]
    foreach key [dict keys $record] {
        if {$key ni [dict get $job keys]} {
            error "$deck: unexpected key $key in the result line"
        }
    }
    set vdd [dict get $job vdd]
    set entry [dict get $job entry]

    # Leakage and output levels of one state
    if {[dict exists $record state]} {
        set index [dict get $record state]
        set state [lindex [dict get $job states] $index]
        set result [dict create kind leakage state $index]
        foreach side {zr kit} {
            dict for {output level} [dict get $state levels] {
                set expected [expr {$level ? $vdd : 0.0}]
                set value [dict get $record ${side}_level_[string tolower $output]]
                if {abs($value - $expected) > 0.1 * $vdd} {
                    error "$deck: $side $output at $value V in state $index, expected $expected V"
                }
            }
            dict set result $side [expr {[dict get $record ${side}_power] * 1e9}]
        }
        return $result
    }

    # Delay, slew, energy and input charge of both edges
    set pass [dict get $record pass]
    if {$pass ni {1 2}} {
        error "$deck: no pass '$pass'"
    }
    set result [dict create kind transient pass $pass]
    set load [dict get $record zr_load]
    if {$load <= 0 || abs([dict get $record kit_load] - $load) > 1e-6 * $load} {
        error "$deck: loads of [dict get $record zr_load] and [dict get $record kit_load] F in pass $pass"
    }
    dict set result load [expr {$load * 1e15}]
    foreach side {zr kit} {
        set figures {}
        set charges {}
        foreach edge {1 2} outgoing [edges $entry] incoming {rise fall} {
            set level [expr {$outgoing eq "rise" ? $vdd : 0.0}]
            set end [dict get $record ${side}_end$edge]
            if {abs($end - $level) > 0.01 * $vdd} {
                error "$deck: $side output at $end V, not settled to $level V after the input $incoming in pass $pass"
            }
            set transition [dict get $record ${side}_slew$edge]
            if {$transition <= 0} {
                error "$deck: ${side}_slew$edge is not positive in pass $pass"
            }

            # Energy from the supply, less leakage and the load's charge
            set supplied [expr {-[dict get $record ${side}_supply$edge] * $vdd}]
            set leaked [expr {-[dict get $record ${side}_leak$edge] * $vdd * $window_ns * 1e-9}]
            set energy [expr {$supplied - $leaked}]
            if {$outgoing eq "rise"} {
                set energy [expr {$energy - $load * $vdd * $vdd}]
            }

            # Input charge over the swing
            set charge [expr {-[dict get $record ${side}_input$edge]}]
            if {($incoming eq "rise") != ($charge > 0)} {
                error "$deck: $side input charge $charge C has the wrong sign for an input $incoming in pass $pass"
            }
            lappend charges [expr {abs($charge)}]
            dict set figures ${outgoing}_delay [expr {[dict get $record ${side}_delay$edge] * 1e12}]
            dict set figures ${outgoing}_slew [expr {$transition * 1e12}]
            dict set figures ${outgoing}_energy [expr {$energy * 1e15}]
        }
        dict set figures capacitance [expr {([lindex $charges 0] + [lindex $charges 1]) / 2.0 / $vdd * 1e15}]
        dict set result $side $figures
    }
    return $result
}

# Gather the records of one deck into figures a side
proc compare::collect {job records description} {
    variable fixed_load_pf
    variable fanout
    set deck [dict get $job deck]
    set result {}
    foreach side {zr kit} {
        dict set result $side [dict create area [dict get $description $side area] leakage {}]
    }
    set passes {}
    foreach record $records {
        if {[dict get $record kind] eq "leakage"} {
            foreach side {zr kit} {
                dict set result $side leakage [dict get $record state] [dict get $record $side]
            }
        } else {
            dict set passes [dict get $record pass] $record
        }
    }

    # Every state and both passes, each once
    foreach side {zr kit} {
        if {[dict size [dict get $result $side leakage]] != [llength [dict get $job states]]} {
            error "$deck: [dict size [dict get $result $side leakage]] of [llength [dict get $job states]] leakage states"
        }
        set powers [dict values [dict get $result $side leakage]]
        dict set result $side mean [expr {[tcl::mathop::+ {*}$powers] / double([llength $powers])}]
    }
    if {[dict get $job entry input] eq ""} {
        if {[dict size $passes]} {
            error "$deck: transient results for a cell with no input"
        }
        return $result
    }
    if {[lsort [dict keys $passes]] ne {1 2}} {
        error "$deck: passes [lsort [dict keys $passes]] reported, expected 1 2"
    }

    # The fanout load is four times the zr input capacitance of the fixed pass
    set fixed [dict get $passes 1]
    set loaded [dict get $passes 2]
    if {abs([dict get $fixed load] - $fixed_load_pf * 1e3) > 1e-6 * $fixed_load_pf * 1e3} {
        error "$deck: fixed load of [dict get $fixed load] fF"
    }
    set wanted [expr {$fanout * [dict get $fixed zr capacitance]}]
    if {abs([dict get $loaded load] - $wanted) > 1e-4 * $wanted} {
        error "$deck: fanout load of [dict get $loaded load] fF, expected $wanted fF"
    }
    foreach side {zr kit} {
        dict set result $side capacitance [dict get $fixed $side capacitance]
        dict set result $side fixed [dict merge [dict create load [dict get $fixed load]] [dict get $fixed $side]]
        dict set result $side fanout [dict merge [dict create load [dict get $loaded load]] [dict get $loaded $side]]
    }
    return $result
}

# Ratio of a zr figure to the kit's, or n/a
proc compare::ratio {zr kit} {
    if {$zr eq "" || $kit eq "" || $kit == 0} {
        return n/a
    }
    return [format %.2f [expr {double($zr) / $kit}]]
}

# Print a figure, or n/a
proc compare::show {value format} {
    if {$value eq ""} {
        return n/a
    }
    return [format $format $value]
}

# One figure of a side, or empty
proc compare::figure {figures corner side path} {
    if {![dict exists $figures $corner $side {*}$path]} {
        return ""
    }
    return [dict get $figures $corner $side {*}$path]
}

# Rows of the pair table: label, key path and format
proc compare::rows {fixed_label} {
    set rows [list \
        [list "area (um2)" area %.2f] \
        [list "leakage, A = 0 (nW)" {leakage 0} %.3g] \
        [list "leakage, A = 1 (nW)" {leakage 1} %.3g] \
        [list "leakage, mean (nW)" mean %.3g] \
        [list "A capacitance (fF)" capacitance %.2f]]
    foreach load {fixed fanout} label [list $fixed_label "4 x zr A"] {
        if {$load eq "fanout"} {
            lappend rows [list "load $label (fF)" [list $load load] %.2f]
        }
        foreach figure {delay slew energy} unit {ps ps fJ} format {%.1f %.1f %.2f} {
            foreach edge {rise fall} {
                lappend rows [list "$edge $figure at $label ($unit)" [list $load ${edge}_$figure] $format]
            }
        }
    }
    return $rows
}

# Write the Markdown table of one pair; FIGURES holds corner, side and figures
proc compare::table {name twin figures corners} {
    variable fixed_load_pf
    set header "| Figure |"
    set rule "|---|"
    foreach corner $corners {
        append header " $corner zr | $corner kit | $corner zr/kit |"
        append rule "---:|---:|---:|"
    }
    set lines [list "### `$name` and `$twin`" "" $header $rule]
    set label "[format %g [expr {$fixed_load_pf * 1e3}]] fF"
    foreach row [rows $label] {
        lassign $row text path format
        set line "| $text |"
        foreach corner $corners {
            set zr [figure $figures $corner zr $path]
            set kit [figure $figures $corner kit $path]
            append line " [show $zr $format] | [show $kit $format] | [ratio $zr $kit] |"
        }
        lappend lines $line
    }

    # Leakage states of a cell with no input
    if {[dict get [pair $name] input] eq ""} {
        set lines [lsearch -all -inline -not -glob $lines "| leakage, A = *"]
    }
    return $lines
}

# Text of a Liberty file, read once
proc compare::text {path} {
    variable texts
    if {![dict exists $texts $path]} {
        if {![file isfile $path] || [catch {open $path r} channel]} {
            error "compare: cannot read $path"
        }
        dict set texts $path [read $channel]
        close $channel
    }
    return [dict get $texts $path]
}

# Parse the cell group of one cell out of a Liberty file, which may be large
proc compare::liberty_cell {path cell} {
    if {[catch {liberty_reader::cell_group [text $path] $cell $path} group]} {
        error "compare: $cell: $group"
    }
    return $group
}

# Group of an arc from INPUT to OUTPUT: timing or internal_power
proc compare::arc_group {cell_group input output type} {
    set pin [liberty_reader::group $cell_group pin $output]
    set found {}
    foreach candidate [liberty_reader::groups $pin $type] {
        if {[liberty_reader::attribute $candidate related_pin ""] eq $input} {
            lappend found $candidate
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] $type groups from $input to $output"
    }
    return [lindex $found 0]
}

# Interpolate one table of an arc, in the Liberty's units
proc compare::liberty_arc {path cell input output type name slew load} {
    set group [liberty_cell $path $cell]
    if {[catch {
        set arc [arc_group $group $input $output $type]
        if {![llength [liberty_reader::groups $arc $name]]} {
            error "no $name table from $input to $output"
        }
        lassign [liberty_reader::table [liberty_reader::group $arc $name]] slews loads rows
    } message]} {
        error "compare: $cell: $message in $path"
    }
    return [arcs::interpolate $slews $loads $rows $slew $load]
}

# Read a number attribute of a group
proc compare::liberty_number {path cell group name where} {
    set value [liberty_reader::attribute $group $name ""]
    if {$value eq ""} {
        error "compare: $cell: no $name $where in $path"
    }
    if {![string is double -strict $value]} {
        error "compare: $cell: cannot read $name '$value' $where in $path"
    }
    return $value
}

# Capacitance of an input pin, pF
proc compare::liberty_capacitance {path cell input} {
    set group [liberty_cell $path $cell]
    if {[catch {liberty_reader::group $group pin $input} pin]} {
        error "compare: $cell: $pin in $path"
    }
    return [liberty_number $path $cell $pin capacitance "on pin $input"]
}

# Mean leakage of a cell, nW
proc compare::liberty_leakage {path cell} {
    return [liberty_number $path $cell [liberty_cell $path $cell] cell_leakage_power "in the cell"]
}

# One row of the cross-check. The error is taken against the table's magnitude, because fall energy can be negative.
proc compare::check_row {cell kind figure value table bound} {
    set error [expr {($value - $table) / abs($table) * 100.0}]
    if {abs($error) < 0.05} {
        set error 0.0
    }
    return [dict create cell $cell kind $kind figure $figure measured $value table $table error $error \
        bound $bound inside [expr {abs($error) <= $bound}]]
}

# Hold both edges of one kind and their ratio against the arc's tables; MEASURED maps rise and fall to ps or fJ
proc compare::edge_rows {path cell input output kind measured slew load bound ratio_bound} {
    variable tables
    lassign [dict get $tables $kind] type pattern scale
    set values {}
    foreach edge {rise fall} {
        if {![dict exists $measured $edge]} {
            error "compare: $cell: no measured $edge $kind"
        }
        set table [expr {[liberty_arc $path $cell $input $output $type [format $pattern $edge] $slew $load] * $scale}]
        if {$kind eq "energy" ? $table == 0 : $table <= 0} {
            error "compare: $cell: Liberty $edge $kind $table in $path"
        }
        dict set values $edge [list [dict get $measured $edge] $table]
    }
    lassign [dict get $values rise] rise rise_table
    lassign [dict get $values fall] fall fall_table
    if {$fall == 0} {
        error "compare: $cell: measured fall $kind of 0"
    }
    dict set values rise/fall [list [expr {double($rise) / $fall}] [expr {$rise_table / $fall_table}]]
    set rows {}
    dict for {figure pair} $values {
        lassign $pair value table
        lappend rows [check_row $cell $kind $figure $value $table [expr {$figure eq "rise/fall" ? $ratio_bound : $bound}]]
    }
    return $rows
}

# Hold the A capacitance of one cell against its Liberty, fF
proc compare::capacitance_row {path cell input measured bound} {
    set table [expr {[liberty_capacitance $path $cell $input] * 1e3}]
    if {$table <= 0} {
        error "compare: $cell: Liberty capacitance $table fF on pin $input in $path"
    }
    return [check_row $cell capacitance $input $measured $table $bound]
}

# Hold the mean leakage of one cell against its Liberty, nW
proc compare::leakage_row {path cell measured bound} {
    set table [liberty_leakage $path $cell]
    if {$table <= 0} {
        error "compare: $cell: Liberty leakage $table nW in $path"
    }
    return [check_row $cell leakage mean $measured $table $bound]
}

# Every row of one cell that BOUNDS names, from the figures of its side at the fixed load
proc compare::liberty_checks {path cell entry figures bounds slew load} {
    set input [dict get $entry input]
    set output [dict get $entry output]
    set rows {}
    foreach kind {delay slew energy} {
        if {![dict exists $bounds $kind]} {
            continue
        }
        set measured {}
        foreach edge {rise fall} {
            if {[dict exists $figures fixed ${edge}_$kind]} {
                dict set measured $edge [dict get $figures fixed ${edge}_$kind]
            }
        }
        lappend rows {*}[edge_rows $path $cell $input $output $kind $measured $slew $load \
            [dict get $bounds $kind] [dict get $bounds ${kind}_ratio]]
    }
    foreach {kind key} {capacitance capacitance leakage mean} {
        if {![dict exists $bounds $kind]} {
            continue
        }
        if {![dict exists $figures $key]} {
            error "compare: $cell: no measured $kind"
        }
        if {$kind eq "capacitance"} {
            lappend rows [capacitance_row $path $cell $input [dict get $figures $key] [dict get $bounds $kind]]
        } else {
            lappend rows [leakage_row $path $cell [dict get $figures $key] [dict get $bounds $kind]]
        }
    }
    return $rows
}

# Show a figure with its unit, or a ratio
proc compare::quantity {row field} {
    set value [dict get $row $field]
    if {[dict get $row figure] eq "rise/fall"} {
        return [format %.3f $value]
    }
    switch -- [dict get $row kind] {
        delay - slew {return [format "%.1f ps" $value]}
        energy {return [format "%.2f fJ" $value]}
        capacitance {return [format "%.2f fF" $value]}
        leakage {return [format "%.4g nW" $value]}
    }
    error "compare: no unit for [dict get $row kind]"
}

# Name the figure of a row
proc compare::label {row} {
    return "[dict get $row figure] [dict get $row kind]"
}

# Describe one row of the Liberty cross-check
proc compare::liberty_line {row} {
    return [format "%s %s %s, Liberty %s, %+.1f%%, bound %g%%" [dict get $row cell] [label $row] \
        [quantity $row measured] [quantity $row table] [dict get $row error] [dict get $row bound]]
}

# Fail on any figure outside its bound
proc compare::verdict {rows} {
    set outside {}
    foreach row $rows {
        if {![dict get $row inside]} {
            lappend outside [liberty_line $row]
        }
    }
    if {[llength $outside]} {
        error "compare: outside the Liberty bound: [join $outside {; }]"
    }
}

# Write the table of the Liberty cross-check
proc compare::liberty_table {rows} {
    set lines [list "| Cell | Figure | ngspice | Liberty | Error | Bound | Result |" "|---|---|---:|---:|---:|---:|---|"]
    foreach row $rows {
        lappend lines [format "| `%s` | %s | %s | %s | %+.1f%% | %g%% | %s |" \
            [dict get $row cell] [label $row] [quantity $row measured] [quantity $row table] \
            [dict get $row error] [dict get $row bound] [expr {[dict get $row inside] ? "inside" : "outside"}]]
    }
    return $lines
}

# Print the short summary of one pair at one corner
proc compare::summary {name corner figures} {
    set zr [dict get $figures zr]
    set kit [dict get $figures kit]
    set line [format "compare: %s %s, leakage %s, area %s" $name $corner \
        [ratio [dict get $zr mean] [dict get $kit mean]] [ratio [dict get $zr area] [dict get $kit area]]]
    if {[dict exists $zr fixed]} {
        foreach load {fixed fanout} {
            append line [format ", at %.1f fF delay rise %s fall %s" [dict get $zr $load load] \
                [ratio [dict get $zr $load rise_delay] [dict get $kit $load rise_delay]] \
                [ratio [dict get $zr $load fall_delay] [dict get $kit $load fall_delay]]]
        }
    }
    puts "$line (zr/kit)"
}

# Run the named pairs at CORNERS, writing into FOLDER
proc compare::run {names corners folder count} {
    variable slew_ns
    variable fixed_load_pf
    variable bounds
    variable kit_liberty
    set run [file join $folder run]
    file delete -force $run
    ngspice::prepare $run

    # Views of every pair, the kit netlists extracted afresh
    set descriptions {}
    foreach name $names {
        set paths [paths $name $folder]
        extract_twin [dict get [pair $name] twin] $folder
        dict set descriptions $name [describe $name $paths]
        dict set descriptions $name paths $paths
    }

    # One deck a pair and corner
    set jobs {}
    foreach name $names {
        foreach corner $corners {
            lappend jobs [deck $run [dict get $descriptions $name] $corner]
        }
    }
    puts "compare: [llength $names] pairs at [llength $corners] corners, [llength $jobs] decks, $count at once"
    set results [ngspice::run $run $jobs $count]

    # Figures a pair and corner
    set figures {}
    foreach job $jobs {
        set name [dict get $job pair]
        set corner [dict get $job corner]
        set collected [collect $job [dict get $results [dict get $job deck]] [dict get $descriptions $name]]
        dict set figures $name $corner $collected
        summary $name $corner $collected
    }

    # Figures at tt against each Liberty
    set checks {}
    if {"tt" in [lmap corner $corners {dict get $corner name}]} {
        foreach name $names {
            set entry [pair $name]
            if {[dict get $entry input] eq ""} {
                continue
            }
            set paths [dict get $descriptions $name paths]
            foreach side {zr kit} liberty [list [dict get $paths zr_liberty] [kit_path $kit_liberty]] {
                lappend checks {*}[liberty_checks $liberty [dict get $descriptions $name $side cell] $entry \
                    [dict get $figures $name tt $side] [dict get $bounds $side] $slew_ns $fixed_load_pf]
            }
        }
        foreach row $checks {
            puts "compare: [liberty_line $row], [expr {[dict get $row inside] ? "inside" : "outside"}]"
        }
    }
    return [dict create figures $figures checks $checks]
}

# Write compare.md from a run
proc compare::report {path outcome names corners command started seconds} {
    variable slew_ns
    variable fixed_load_pf
    variable pairs
    set corner_names [lmap corner $corners {dict get $corner name}]
    set lines [list "# zr cells beside their kit twins" "" \
        "Command `$command`, started $started, run time [format %.0f $seconds] s." "" \
        [format "Input transition %.1f ps (20 to 80%%), loads of %g fF and 4 times the zr cell's A capacitance at each corner." \
            [expr {$slew_ns * 1e3}] [expr {$fixed_load_pf * 1e3}]]]
    set described [lmap corner $corners {format "%s (%g V, %g C)" [dict get $corner name] [dict get $corner vdd] [dict get $corner temp]}]
    lappend lines "" "Corners: [join $described {, }]."
    foreach name $names {
        set twin [dict get [pair $name] twin]
        lappend lines "" {*}[table $name $twin [dict get $outcome figures $name] $corner_names]
    }
    set missing {}
    foreach name [dict keys $pairs] {
        if {$name ni $names} {
            lappend missing `$name`
        }
    }
    if {[llength $missing]} {
        lappend lines "" "Not in this run: [join $missing {, }]."
    }
    if {[llength [dict get $outcome checks]]} {
        lappend lines "" "### Liberty cross-check at tt" "" {*}[liberty_table [dict get $outcome checks]]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Stop here when a test sources the procs
if {!([info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]])} {
    return
}

set usage "usage: tclsh compare/compare.tcl ?-jobs N? ?PAIR ...?"
set count ""
set names {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    if {$word eq "-jobs"} {
        incr index
        set count [lindex $argv $index]
        if {![string is integer -strict $count] || $count < 1} {
            compare::fail $usage
        }
    } elseif {[string match -* $word]} {
        compare::fail $usage
    } else {
        lappend names $word
    }
}

# Every pair whose zr cell is in cells/, unless pairs are named
if {![llength $names]} {
    foreach name [dict keys $compare::pairs] {
        if {[file isdirectory [file join $root cells $name]]} {
            lappend names $name
        } else {
            puts "compare: $name is not in cells/ yet, not run"
        }
    }
}
set started [exec date]
set clock [clock milliseconds]
set folder [file join $root build compare]
if {[catch {
    foreach name $names {
        compare::pair $name
    }
    spec::load
    set corners [spec::corners]
    if {$count eq ""} {
        set count [ngspice::cores]
    }
    set outcome [compare::run $names $corners $folder $count]
    set seconds [expr {([clock milliseconds] - $clock) / 1000.0}]
    set command [join [concat [list tclsh compare/compare.tcl] $argv]]
    compare::report [file join $folder compare.md] $outcome $names $corners $command $started $seconds
    puts "compare: wrote build/compare/compare.md in [format %.0f $seconds] s"
    compare::verdict [dict get $outcome checks]
} message]} {
    compare::fail [string map {{compare: } {}} $message]
}
