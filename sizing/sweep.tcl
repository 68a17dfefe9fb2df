# Inverter P/N sizing sweep

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spec.tcl]
source [file join $root tcl ngspice.tcl]
source [file join $root tcl models.tcl]

# Fix the finger pattern along the channel, um
set first_drain 0.69
set drain_pitch 0.92
set gate_offset 0.215
set gate_length 0.15
set end_source 0.265

# Fix the cell
set cell_name zr_inv_4
set fingers 4
set nfet_width 0.65
set ports {A VGND VNB VPB VPWR Y}

# Fix the width sweep, um
set sweep_first 1.00
set sweep_last 2.30
set coarse_step 0.05
set fine_step 0.005
set fine_span 0.03

# Fix the stimulus, ps
set delay_ps 100
set edge_ps 20
set step_ps 1
set stage_allowance_ps 200

# Report and stop
proc fail {message} {
    puts stderr "sweep: $message"
    exit 1
}

# Format a number for a deck
proc number {value} {
    return [format %.6g $value]
}

# Read the chain and the corners from the specification
proc read_spec {} {
    global stages fanout pulse_ps pfet nfet corners typical
    spec::load
    set stages [spec::var chain_stages]
    set fanout [spec::var chain_fanout]
    set pulse_ps [spec::var chain_pulse_ps]
    set pfet [spec::var pfet]
    set nfet [spec::var nfet]
    set corners [spec::corners]
    set typical [dict get [spec::corner tt] name]
}

# Measure the diffusion regions of a row of COUNT fingers, two to a drain
proc region_lengths {count} {
    global first_drain drain_pitch gate_offset gate_length end_source
    set centres {}
    for {set drain 0} {$drain < $count / 2} {incr drain} {
        set x [expr {$first_drain + $drain * $drain_pitch}]
        lappend centres [expr {$x - $gate_offset}] [expr {$x + $gate_offset}]
    }
    set edges [list [expr {[lindex $centres 0] - $gate_length / 2.0 - $end_source}]]
    foreach centre $centres {
        lappend edges [expr {$centre - $gate_length / 2.0}] [expr {$centre + $gate_length / 2.0}]
    }
    lappend edges [expr {[lindex $centres end] + $gate_length / 2.0 + $end_source}]
    set lengths {}
    foreach {left right} $edges {
        lappend lengths [expr {$right - $left}]
    }
    return $lengths
}

# Share a region among its fingers
proc terminal {length share width} {
    if {[string is double -strict $width]} {
        return [list [number [expr {$length / $share * $width}]] \
            [number [expr {2.0 * ($length + $width) / $share}]]]
    }
    set factor [number [expr {2.0 / $share}]]
    set perimeter [expr {$factor == 1 ? "[number $length]+$width" : "$factor*([number $length]+$width)"}]
    return [list "{[number [expr {$length / $share}]]*$width}" "{$perimeter}"]
}

# Write one device line per finger, from a list of {gate drain width} in row order.
# A finger takes its own width into its share of a region, also where the
# region is shared with a finger of another width.
proc finger_lines {prefix model rail bulk fingers} {
    global gate_length
    set lengths [region_lengths [llength $fingers]]
    set last [expr {[llength $lengths] - 1}]
    set lines {}
    for {set finger 0} {$finger < $last} {incr finger} {
        lassign [lindex $fingers $finger] gate net width
        foreach region [list $finger [expr {$finger + 1}]] {
            set share [expr {$region == 0 || $region == $last ? 1 : 2}]
            set kind [expr {$region % 2 ? "drain" : "source"}]
            set $kind [terminal [lindex $lengths $region] $share $width]
        }
        set size [expr {[string is double -strict $width] ? [number $width] : "{$width}"}]
        lappend lines [format "XM%s%d %s %s %s %s %s w=%s l=%s ad=%s as=%s pd=%s ps=%s" \
            $prefix [expr {$finger + 1}] $net $gate $rail $bulk $model $size [number $gate_length] \
            [lindex $drain 0] [lindex $source 0] [lindex $drain 1] [lindex $source 1]]
    }
    return $lines
}

# Write the schematic cell
proc write_schematic {path} {
    global pfet nfet nfet_width ports fingers
    set channel [open $path w]
    puts $channel "* zr_inv_4 schematic, pfet width per finger set by wp"
    puts $channel ".subckt zr_inv_4 $ports"
    puts $channel [join [finger_lines n $nfet VGND VNB [lrepeat $fingers [list A Y $nfet_width]]] \n]
    puts $channel [join [finger_lines p $pfet VPWR VPB [lrepeat $fingers {A Y wp}]] \n]
    puts $channel ".ends"
    close $channel
}

# Convert a SPICE number with a scale suffix
proc spice_value {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        return ""
    }
    set suffix [string tolower $suffix]
    foreach {prefix factor} {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} {
        if {[string match $prefix* $suffix]} {
            return [expr {$mantissa * $factor}]
        }
    }
    return [expr {double($mantissa)}]
}

# Read and check a netlist
proc read_netlist {path} {
    global pfet nfet ports cell_name
    if {[catch {open $path r} channel]} {
        fail "cannot read netlist $path"
    }
    set text [read $channel]
    close $channel

    set lines [ngspice::lines $text]

    # Find the cell
    set header -1
    set footer -1
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {$header < 0 && [regexp -nocase "^\\s*\\.subckt\\s+$cell_name\\s+(.*)\$" $line -> rest]} {
            set header $index
            set order {}
            foreach token $rest {
                if {[string first = $token] < 0} {
                    lappend order [string toupper $token]
                }
            }
        } elseif {$header >= 0 && [regexp -nocase {^\s*\.ends\M} $line]} {
            set footer $index
            break
        }
    }
    if {$header < 0} {
        fail "$path: no .subckt $cell_name header"
    }
    if {$footer < 0} {
        fail "$path: $cell_name has no .ends"
    }
    if {[lsort $order] ne [lsort $ports]} {
        fail "$path: $cell_name ports are '$order', expected $ports in some order"
    }

    # Find the devices
    set devices {}
    for {set index [expr {$header + 1}]} {$index < $footer} {incr index} {
        set tokens [regexp -all -inline {\S+} [lindex $lines $index]]
        if {![string match -nocase x* [lindex $tokens 0]]} {
            continue
        }
        set kind ""
        foreach model [list $pfet $nfet] type {pfet nfet} {
            if {[lsearch -exact -nocase $tokens $model] > 0} {
                set kind $type
            }
        }
        if {$kind eq ""} {
            continue
        }
        set width ""
        foreach token $tokens {
            if {[regexp -nocase {^w=(.*)$} $token -> value]} {
                set width [spice_value $value]
            }
        }
        if {$width eq ""} {
            fail "$path: cannot parse the width of [lindex $tokens 0]"
        }
        if {$width < 0.1 || $width > 100} {
            fail "$path: [lindex $tokens 0] has w=$width, expected microns since the kit models set scale=1u"
        }
        dict lappend devices $kind [list $index [lindex $tokens 0] $width [string tolower [lindex $tokens 2]]]
    }
    foreach type {pfet nfet} model [list $pfet $nfet] {
        if {![dict exists $devices $type]} {
            fail "$path: no $model device in $cell_name"
        }
    }
    return [dict create lines $lines order $order devices $devices]
}

# Write a scaled copy
proc write_scaled {cell scale path} {
    set lines [dict get $cell lines]
    foreach device [dict get $cell devices pfet] {
        lassign $device index name width
        set tokens {}

        # Grow pd and ps by both new edges of a whole region. A terminal shared
        # by two fingers gets both edges as well, so its perimeter comes out high.
        foreach token [regexp -all -inline {\S+} [lindex $lines $index]] {
            if {[regexp -nocase {^(w|ad|as|pd|ps)=(.*)$} $token -> key text]} {
                set value [spice_value $text]
                if {$value eq ""} {
                    fail "cannot parse $token on $name"
                }
                switch -- [string tolower $key] {
                    w - ad - as {set value [expr {$value * $scale}]}
                    pd - ps {set value [expr {$value + 2.0 * $width * ($scale - 1)}]}
                }
                set token $key=[number $value]
            }
            lappend tokens $token
        }
        lset lines $index [join $tokens]
    }
    set channel [open $path w]
    foreach line $lines {
        if {![regexp -nocase {^\s*\.end\s*$} $line]} {
            puts $channel $line
        }
    }
    close $channel
}

# Write one cell copy per scale factor and one deck per copy and corner
proc netlist_jobs {netlist cell scales} {
    global run_dir corners pfet
    set order [dict get $cell order]
    set pfets [dict get $cell devices pfet]
    set probe "@m.xstage1.[string tolower [lindex $pfets 0 1]].m$pfet\[w\]"
    set first_width [lindex $pfets 0 2]

    # Copy the cell as it is when no factor is given
    set copies {}
    if {![llength $scales]} {
        set copy [file join $run_dir zr_inv_4.spice]
        file copy -force $netlist $copy
        dict set copies 1 $copy
    }
    foreach scale $scales {
        set copy [file join $run_dir zr_inv_4_k$scale.spice]
        write_scaled $cell $scale $copy
        dict set copies $scale $copy
    }

    # Write a deck per copy and corner
    set list {}
    dict for {scale copy} $copies {
        foreach corner $corners {
            set deck [dict get $corner name]_k$scale
            write_deck $deck $corner $copy $order $scale $probe
            lappend list [sweep_job $deck [dict create [point $scale] [expr {$scale * $first_width}]] \
                [expr {[dict get $corner vdd] / 2.0}]]
        }
    }
    return [list $copies $list]
}

# Connect one cell instance, whose output is the last port
proc instance {name input output order} {
    global cell_name ports
    set nets [dict create A $input [lindex $ports end] $output VGND 0 VNB 0 VPB vpwr VPWR vpwr]
    set line X$name
    foreach port $order {
        append line " " [dict get $nets $port]
    }
    return "$line $cell_name"
}

# Write the chain with its fanout loads
proc bench_lines {order} {
    global stages fanout
    set lines [list [instance driver in n0 $order]]
    for {set stage 1} {$stage <= $stages} {incr stage} {
        lappend lines [instance stage$stage n[expr {$stage - 1}] n$stage $order]
    }
    for {set node 0} {$node <= $stages} {incr node} {
        set first [expr {$node == $stages ? 0 : 1}]
        for {set load $first} {$load < $fanout} {incr load} {
            lappend lines [instance load${node}_$load n$node open${node}_$load $order]
        }
    }
    return [join $lines \n]
}

# Time every stage and the output pulse
proc measure_lines {vdd probe} {
    global stages
    set half [number [expr {$vdd / 2.0}]]
    set lines {}
    set result "RESULT sweep=\$point wdev=\$&wdev"
    for {set node 0} {$node <= $stages} {incr node} {
        set extreme [expr {$node % 2 ? "max" : "min"}]
        lappend lines "  meas tran peak$node $extreme v(n$node)"
        append result " peak$node=\$&peak$node"
    }
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set input v(n[expr {$stage - 1}])
        lappend lines "  meas tran tplh$stage trig $input val=$half fall=1 targ v(n$stage) val=$half rise=1"
        lappend lines "  meas tran tphl$stage trig $input val=$half rise=1 targ v(n$stage) val=$half fall=1"
        append result " tplh$stage=\$&tplh$stage tphl$stage=\$&tphl$stage"
    }
    lassign [expr {$stages % 2 ? {rise fall} : {fall rise}}] leading trailing
    lappend lines "  meas tran pulse trig v(n$stages) val=$half $leading=1 targ v(n$stages) val=$half $trailing=1"
    lappend lines "  let wdev = $probe"
    append result " pulse=\$&pulse"
    return [list [join $lines \n] $result]
}

# Write one deck that steps wp over WIDTHS
proc write_deck {name corner cell order widths probe} {
    lassign [measure_lines [dict get $corner vdd] $probe] measures result
    write_chain $name $corner $cell $order [list [list point wp $widths]] $measures $result
}

# Write one deck from the chain template, with one nested loop a
# {variable parameter values} entry of LOOPS
proc write_chain {name corner cell order loops measures result} {
    global root run_dir delay_ps edge_ps step_ps stage_allowance_ps pulse_ps stages cell_name
    if {[catch {models::include $corner [list [file join $run_dir [file tail $cell]]]} models]} {
        fail $models
    }
    set vdd [dict get $corner vdd]
    set stop [expr {$delay_ps + 2 * $edge_ps + $pulse_ps + ($stages + 1) * $stage_allowance_ps}]
    set channel [open [file join $root sizing chain.spice.in] r]
    set template [read $channel]
    close $channel

    # Open and close the loops
    set parameters {}
    set heads {}
    set ends {}
    foreach loop $loops {
        lassign $loop variable parameter values
        lappend parameters $parameter=[lindex $values 0]
        lappend heads "foreach $variable $values" "  alterparam $parameter = \$$variable"
        lappend ends end
    }

    # Shorten the flat top by one edge so that the pulse is pulse_ps wide at 50 %
    set deck [string map [list \
        @NAME@ $cell_name @CORNER@ [dict get $corner name] @MODELS@ $models \
        @CELL@ [file tail $cell] @PARAMETERS@ [join $parameters] @TEMP@ [dict get $corner temp] @VDD@ $vdd \
        @DELAY@ ${delay_ps}p @EDGE@ ${edge_ps}p @FLAT@ [expr {$pulse_ps - $edge_ps}]p \
        @BENCH@ [bench_lines $order] @LOOPS@ [join $heads \n] @STEP@ ${step_ps}p @STOP@ ${stop}p \
        @MEASURES@ $measures @RESULT@ $result @ENDS@ [join $ends \n]] $template]
    set channel [open [file join $run_dir $name.spice] w]
    puts -nonewline $channel $deck
    close $channel
}

# Summarize one sweep point
proc summarize {record} {
    global stages
    if {[dict get $record masked] ne ""} {
        return [dict create masked [dict get $record masked]]
    }
    set rise 0.0
    set fall 0.0
    set worst -1.0
    set delays {}
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set tplh [expr {[dict get $record tplh$stage] * 1e12}]
        set tphl [expr {[dict get $record tphl$stage] * 1e12}]
        lappend delays [list $tplh $tphl]
        set mismatch [expr {100.0 * abs($tplh - $tphl) / (($tplh + $tphl) / 2.0)}]
        if {$mismatch > $worst} {
            set worst $mismatch
            set worst_stage $stage
        }
        set rise [expr {$rise + $tplh}]
        set fall [expr {$fall + $tphl}]
    }
    return [dict create masked "" tplh [expr {$rise / $stages}] tphl [expr {$fall / $stages}] \
        mismatch $worst stage $worst_stage pulse [expr {[dict get $record pulse] * 1e12}] delays $delays]
}

# Find the first masked node
proc masked_node {record half} {
    global stages
    for {set node 0} {$node <= $stages} {incr node} {
        set peak [dict get $record peak$node]
        if {$node % 2 ? $peak < $half : $peak > $half} {
            return $node
        }
    }
    return ""
}

# List measures lost to masking
proc masked_measures {masked} {
    global stages
    if {$masked eq ""} {
        return {}
    }
    set names {pulse}
    for {set stage [expr {max(1, $masked)}]} {$stage <= $stages} {incr stage} {
        lappend names tplh$stage tphl$stage
    }
    return $names
}

# Fail on a failed measure or an empty value that masking does not explain
proc allow_only {deck record failures allowed point} {
    foreach measure $failures {
        if {$measure ni $allowed} {
            error "$deck: measure $measure failed at $point"
        }
    }
    dict for {key value} $record {
        if {![ngspice::is_number $value] && $key ni $allowed} {
            error "$deck: cannot parse $key='$value'"
        }
    }
}

# Check one sweep point, then keep and print its summary
proc check_point {job record failures} {
    global stages
    set deck [dict get $job deck]
    set name [file rootname $deck]

    # Expect every measure on the line
    set keys {sweep wdev}
    for {set node 0} {$node <= $stages} {incr node} {
        lappend keys peak$node
    }
    for {set stage 1} {$stage <= $stages} {incr stage} {
        lappend keys tplh$stage tphl$stage
    }
    lappend keys pulse
    foreach key $keys {
        if {![dict exists $record $key]} {
            error "$deck: no $key in the result line"
        }
    }

    # Check the widths and the peaks
    foreach key [dict keys $record] {
        if {![regexp {^(tplh|tphl|pulse)} $key] && ![ngspice::is_number [dict get $record $key]]} {
            error "$deck: cannot parse $key='[dict get $record $key]'"
        }
    }

    # Accept an empty measure only past a node the pulse never crossed,
    # since a masked pulse has no edges to time.
    set masked [masked_node $record [dict get $job half]]
    allow_only $deck $record $failures [masked_measures $masked] [dict get $record sweep]
    dict set record masked $masked

    # Check the point and the width the simulator used
    set point [point [dict get $record sweep]]
    if {![dict exists $job widths $point]} {
        error "$deck: unexpected sweep point $point"
    }
    if {[dict exists $::results $name $point]} {
        error "$deck: sweep point $point reported twice"
    }
    set expected [dict get $job widths $point]
    if {abs([dict get $record wdev] * 1e6 - $expected) > 1e-4 * $expected} {
        error "$deck: pfet width is [dict get $record wdev] m, expected $expected um"
    }

    # Keep and print the summary
    set summary [summarize $record]
    dict set ::results $name $point $summary
    if {[dict get $summary masked] ne ""} {
        puts [format "  %-14s %6.3f  pulse masked at n%d" $name $point [dict get $summary masked]]
    } else {
        puts [format "  %-14s %6.3f  tpLH %6.2f ps  tpHL %6.2f ps  worst %5.2f %% (stage %d)  n%d pulse %6.1f ps" \
            $name $point [dict get $summary tplh] [dict get $summary tphl] \
            [dict get $summary mismatch] [dict get $summary stage] $stages [dict get $summary pulse]]
    }
    return $record
}

# Make the job of one deck, which reports one line per sweep point
proc sweep_job {deck widths half {check check_point}} {
    return [dict create deck $deck.spice widths $widths half $half check $check count [dict size $widths]]
}

# Name a sweep point
proc point {value} {
    return [format %.6g $value]
}

# Write the decks of one pass
proc pass_jobs {pass points {then ""}} {
    global corners cell ports probe typical
    set widths {}
    foreach point $points {
        dict set widths $point $point
    }
    set list {}
    foreach corner $corners {
        set name [dict get $corner name]
        write_deck ${name}_$pass $corner $cell $ports $points $probe
        set job [sweep_job ${name}_$pass $widths [expr {[dict get $corner vdd] / 2.0}]]
        if {$name eq $typical && $then ne ""} {
            dict set job then $then
        }
        lappend list $job
    }
    return $list
}

# Find the best balanced point
proc least_mismatch {deck points} {
    set best ""
    foreach point $points {
        set summary [dict get $::results $deck $point]
        if {[dict get $summary masked] ne ""} {
            continue
        }
        if {$best eq "" || [dict get $summary mismatch] < $least} {
            set best $point
            set least [dict get $summary mismatch]
        }
    }
    if {$best eq ""} {
        error "$deck.spice: the pulse is masked at every sweep point"
    }
    return [list $best $least]
}

# Queue the fine pass around the coarse minimum
proc refine {} {
    global typical sweep_first sweep_last fine_span fine_step coarse fine
    set best [lindex [least_mismatch ${typical}_coarse $coarse] 0]
    set first [expr {max($sweep_first, $best - $fine_span)}]
    set last [expr {min($sweep_last, $best + $fine_span)}]
    set fine [grid $first $last $fine_step]
    puts "sweep: fine pass, Wp [format %.3f $first] to [format %.3f $last] um in $fine_step um steps"
    foreach job [pass_jobs fine $fine] {
        ngspice::add $job
    }
}

# List grid points
proc grid {first last step} {
    set points {}
    set count [expr {round(($last - $first) / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend points [point [expr {$first + $index * $step}]]
    }
    return $points
}

# Name the columns of one corner, or fill them from a summary
proc stage_columns {name {summary ""}} {
    global stages
    if {$summary eq ""} {
        return [list "tpLH $name (ps)" "tpHL $name (ps)" "mismatch $name (%)" "n$stages pulse $name (ps)"]
    }
    if {[dict get $summary masked] ne ""} {
        return [list n/a n/a "masked at n[dict get $summary masked]" n/a]
    }
    return [list [format %.2f [dict get $summary tplh]] [format %.2f [dict get $summary tphl]] \
        [format %.2f [dict get $summary mismatch]] [format %.1f [dict get $summary pulse]]]
}

# Write a Markdown table
proc table {rows label columns {corner_columns stage_columns}} {
    global corners
    set header [list $label {*}$columns]
    foreach corner $corners {
        lappend header {*}[$corner_columns [dict get $corner name]]
    }
    set lines [list "| [join $header { | }] |" "|[string repeat ---:| [llength $header]]"]
    foreach key [dict keys $rows] {
        set row [dict get $rows $key]
        set cells [list [dict get $row label] {*}[dict get $row columns]]
        foreach corner $corners {
            set name [dict get $corner name]
            lappend cells {*}[$corner_columns $name [dict get $row $name]]
        }
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

# Read NAME VALUE pairs over the defaults in OPTIONS
proc read_options {arguments options usage} {
    if {[llength $arguments] % 2} {
        fail $usage
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            fail $usage
        }
        dict set options $name $value
    }
    return $options
}

# Make a path of the command line absolute
proc absolute {path} {
    global caller
    return [expr {$path eq "" ? "" : [file normalize [file join $caller $path]]}]
}

# Check the job count and pulse, read the spec and find the kit models
proc setup {options} {
    global jobs pulse_ps pulse_note edge_ps
    set jobs [dict get $options -jobs]
    if {$jobs eq "" && [catch {ngspice::cores} jobs]} {
        fail $jobs
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        fail "bad job count '$jobs'"
    }
    set pulse [dict get $options -pulse]
    if {$pulse ne "" && (![ngspice::is_number $pulse] || $pulse < $edge_ps)} {
        fail "bad pulse width '$pulse', expected at least $edge_ps ps"
    }

    # Read the specification
    if {[catch {read_spec} message]} {
        fail $message
    }

    # Widen the pulse when asked
    set pulse_note ""
    if {$pulse ne "" && $pulse != $pulse_ps} {
        puts "sweep: input pulse $pulse ps instead of chain_pulse_ps $pulse_ps ps"
        set pulse_ps $pulse
        set pulse_note ", $pulse ps pulse"
    }

    # Find the kit models
    if {[catch {models::library} message]} {
        fail $message
    }
}

# Empty and prepare the run folder
proc open_run {run} {
    global root run_dir started results jobs corners
    set run_dir [file join $root build sizing $run]
    file delete -force $run_dir
    ngspice::prepare $run_dir
    set started [clock milliseconds]
    set results {}
    puts "sweep: run folder build/sizing/$run, $jobs jobs, corners [join [lmap corner $corners {dict get $corner name}] {, }]"
}

# Print the tables and write them to OUT
proc write_report {report out} {
    global started
    set markdown [join $report \n]
    puts "\n$markdown\n"
    if {$out ne ""} {
        set channel [open $out w]
        puts $channel $markdown
        close $channel
    }
    puts [format "sweep: done in %.0f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# Stop here when a test sources the procs
if {!([info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]])} {
    return
}

# Work from the project root
set caller [pwd]
cd $root

# Read the options
set options [read_options $argv {-netlist "" -scale "" -run "" -out "" -jobs "" -pulse ""} \
    "usage: tclsh sizing/sweep.tcl ?-netlist FILE? ?-scale k1,k2,...? ?-run NAME? ?-out FILE? ?-jobs N? ?-pulse PS?"]
set netlist [absolute [dict get $options -netlist]]
set out [absolute [dict get $options -out]]
set scales {}
foreach scale [split [dict get $options -scale] ,] {
    if {![ngspice::is_number $scale] || $scale <= 0} {
        fail "bad scale factor '$scale'"
    }
    lappend scales $scale
}
if {[llength $scales] && $netlist eq ""} {
    fail "-scale needs -netlist"
}
setup $options

# Prepare the run folder
set run [dict get $options -run]
if {$run eq ""} {
    set run [expr {$netlist eq "" ? "schematic" : [file rootname [file tail $netlist]]}]
}
open_run $run
set report {}

if {$netlist eq ""} {
    set cell [file join $run_dir zr_inv_4.spice]
    write_schematic $cell
    set probe "@m.xstage1.xmp1.m$pfet\[w\]"

    # Sweep coarse, then refine
    puts "sweep: coarse pass, Wp $sweep_first to $sweep_last um in $coarse_step um steps"
    set coarse [grid $sweep_first $sweep_last $coarse_step]
    if {[catch {ngspice::run $run_dir [pass_jobs coarse $coarse refine] $jobs} message]} {
        fail $message
    }

    # Check that tpHL follows the width
    foreach corner $corners {
        set name [dict get $corner name]
        set previous ""
        set count 0
        set monotonic 1
        foreach point $coarse {
            set summary [dict get $results ${name}_coarse $point]
            if {[dict get $summary masked] ne ""} {
                continue
            }
            if {$previous ne "" && [dict get $summary tphl] <= $previous} {
                set monotonic 0
            }
            set previous [dict get $summary tphl]
            incr count
        }
        if {$count < 3} {
            puts "sweep: $name has $count unmasked coarse points, too few to check the tpHL trend"
        } else {
            puts "sweep: $name mean tpHL [expr {$monotonic ? "rises steadily" : "does not rise steadily"}] with Wp over $count unmasked coarse points"
        }
    }

    # Pick the least worst-stage mismatch at the typical corner
    if {[catch {least_mismatch ${typical}_fine $fine} best]} {
        fail $best
    }
    lassign $best chosen least
    if {$chosen == $sweep_first || $chosen == $sweep_last} {
        puts "sweep: warning, the best width sits on the edge of the sweep"
    }

    # Tabulate both passes
    foreach {pass points} [list coarse $coarse fine $fine] {
        set rows {}
        foreach point $points {
            set label [format %.3f $point]
            if {$point == $chosen} {
                set label "**$label**"
            }
            set row [dict create label $label columns [list [format %.3f [expr {$point / $nfet_width}]]]]
            foreach corner $corners {
                set name [dict get $corner name]
                dict set row $name [dict get $results ${name}_$pass $point]
            }
            dict set rows $point $row
        }
        lappend report "### [string totitle $pass] sweep$pulse_note" "" [table $rows "Wp (um)" {"P/N"}] ""
    }
    lappend report "Chosen Wp: $chosen um per finger (P/N [format %.3f [expr {$chosen / $nfet_width}]]),\
worst-stage mismatch [format %.2f $least] % at $typical."
} else {
    set cell [read_netlist $netlist]
    set pfets [dict get $cell devices pfet]
    set pfet_total 0.0
    foreach device $pfets {
        set pfet_total [expr {$pfet_total + [lindex $device 2]}]
    }
    set nfet_total 0.0
    foreach device [dict get $cell devices nfet] {
        set nfet_total [expr {$nfet_total + [lindex $device 2]}]
    }
    puts "sweep: $netlist has [llength $pfets] pfets and [llength [dict get $cell devices nfet]] nfets, P/N [format %.3f [expr {$pfet_total / $nfet_total}]]"

    # Run every copy at every corner
    lassign [netlist_jobs $netlist $cell $scales] copies list
    if {[catch {ngspice::run $run_dir $list $jobs} message]} {
        fail $message
    }

    # Tabulate the scale factors
    set rows {}
    dict for {scale copy} $copies {
        set row [dict create label $scale columns [list [format %.3f [expr {$scale * $pfet_total / [llength $pfets]}]] \
            [format %.3f [expr {$scale * $pfet_total / $nfet_total}]]]]
        foreach corner $corners {
            set name [dict get $corner name]
            dict set row $name [dict get $results ${name}_k$scale [point $scale]]
        }
        dict set rows $scale $row
    }
    lappend report "### Extracted netlist [file tail $netlist]$pulse_note" "" [table $rows k {"mean Wp (um)" "P/N"}]
}

# Report the tables
write_report $report $out
