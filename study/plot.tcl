# Transient study plots

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study decks.tcl]

namespace eval plot {
    variable root $::root
    variable header row,where,value,unit,netlist
    variable numeric {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
    variable states {0 1}
}

# Print a progress line
proc plot::say {text} {
    puts "plot: $text"
    flush stdout
}

# Nodes, states, charges, multiples, widths and corners that the spec names
proc plot::plan {config} {
    variable states
    set settings [study::settings $config]
    set nodes {}
    for {set node 1} {$node <= [spec::var chain_stages]} {incr node} {
        lappend nodes $node
    }
    return [dict create \
        nodes $nodes \
        states $states \
        charges [lsort -real [spec::var strike_charges_fc]] \
        multiples [lsort -real [dict get $settings strike_multiples]] \
        widths [study::noise_widths $settings] \
        corners [lmap corner [spec::corners] {dict get $corner name}]]
}

# Every study row of the plan, each with its kind and the one corner it is measured at, or none
proc plot::rows {plan} {
    set result {}
    foreach node [dict get $plan nodes] {
        foreach state [dict get $plan states] {
            set stem strike_n${node}_$state
            foreach charge [dict get $plan charges] {
                dict set result ${stem}_[study::charge_label $charge] {width {}}
            }
            dict set result ${stem}_qcrit {charge {}}
            foreach multiple [dict get $plan multiples] {
                dict set result ${stem}_[study::multiple_label $multiple] {width {}}
            }
        }
    }
    foreach width [dict get $plan widths] {
        dict set result [unreached_row $width] {flag {}}
        foreach corner [dict get $plan corners] {
            dict set result [height_row $width $corner] [list height $corner]
        }
    }
    return $result
}

# Rows of the noise curve: the unreached flag of a width, and its least height at one corner
proc plot::unreached_row {width} {
    return noise_[study::width_label $width]_unreached
}

proc plot::height_row {width corner} {
    return noise_[study::width_label $width]_$corner
}

# Read the study rows of one values file into VALUES, keyed by row and corner
proc plot::read_values {path plan valuesVar placesVar} {
    variable header
    variable numeric
    upvar 1 $valuesVar values $placesVar places
    set rows [rows $plan]
    set corners [dict get $plan corners]

    # load the text
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "plot: cannot read $path"
    }
    set failed [catch {read $channel} text]
    close $channel
    if {$failed} {
        error "plot: cannot read $path"
    }
    set lines [split [string map {\r\n \n} $text] \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }

    # check the header
    if {[lindex $lines 0] ne $header} {
        error "plot: $path:1: header is not $header: [lindex $lines 0]"
    }

    # take each study row
    set count 0
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set place $path:$line_number
        set fields [split $line ,]
        if {[llength $fields] != 5 || [lindex $fields 0] eq "" || [lindex $fields 1] eq ""} {
            error "plot: $place: not five fields of $header: $line"
        }
        lassign $fields row corner value
        if {![dict exists $rows $row]} {
            if {[regexp {^(strike|noise)_} $row]} {
                error "plot: $place: $row is not a study row of the spec: $line"
            }
            continue
        }
        if {$corner ni $corners} {
            error "plot: $place: $corner is not a corner of the spec: $line"
        }
        if {![regexp $numeric $value]} {
            error "plot: $place: value '$value' is not a number: $line"
        }

        # Zero stands for a masked width, so only the critical charge and a least height must be above it
        lassign [dict get $rows $row] kind only
        if {$only ne "" && $corner ne $only} {
            error "plot: $place: $row is a row of $only, not of $corner: $line"
        }
        if {$kind eq "charge" && $value <= 0} {
            error "plot: $place: critical charge $value fC is not above 0: $line"
        }
        if {$kind eq "height" && ($value <= 0 || $value > 1)} {
            error "plot: $place: least height $value is not a share of the supply above 0: $line"
        }
        if {$kind eq "flag" && $value != 0 && $value != 1} {
            error "plot: $place: unreached flag $value is neither 0 nor 1: $line"
        }
        if {$value < 0} {
            error "plot: $place: $kind $value is below 0: $line"
        }

        # refuse a second, different value
        if {[dict exists $values $row $corner]} {
            set before [dict get $values $row $corner]
            if {$value != $before} {
                error "plot: $place: $row at $corner is $value here and $before on [dict get $places $row $corner]"
            }
            continue
        }
        dict set values $row $corner $value
        dict set places $row $corner $place
        incr count
    }
    say "read $count study rows from $path"
}

# Fail on the first row or corner missing from the values, and on a least height beside an unreached flag
proc plot::check_complete {plan values paths} {
    set missing {}
    dict for {row about} [rows $plan] {
        if {[lindex $about 0] eq "height"} {
            continue
        }
        foreach corner [dict get $plan corners] {
            if {![dict exists $values $row $corner]} {
                lappend missing "$row at $corner"
            }
        }
    }

    # A reached width needs its least height, and an unreached one has none
    foreach width [dict get $plan widths] {
        foreach corner [dict get $plan corners] {
            set flag [unreached_row $width]
            set row [height_row $width $corner]
            if {![dict exists $values $flag $corner]} {
                continue
            }
            set unreached [expr {[dict get $values $flag $corner] == 1}]
            if {!$unreached && ![dict exists $values $row $corner]} {
                lappend missing "$row at $corner"
            }
            if {$unreached && [dict exists $values $row $corner]} {
                error "plot: $row at $corner holds a least height, but $flag is 1 there"
            }
        }
    }
    if {[llength $missing] > 0} {
        set more [expr {[llength $missing] > 1 ? " and [expr {[llength $missing] - 1}] more" : ""}]
        error "plot: no row [lindex $missing 0]$more in [join $paths {, }]"
    }
}

# Points of one strike line as {charge width}, by charge
proc plot::strike_points {plan values corner node state} {
    set stem strike_n${node}_$state
    set points {}
    foreach charge [dict get $plan charges] {
        lappend points [list $charge [dict get $values ${stem}_[study::charge_label $charge] $corner]]
    }
    set critical [dict get $values ${stem}_qcrit $corner]
    foreach multiple [dict get $plan multiples] {
        lappend points [list [expr {$multiple * $critical}] [dict get $values ${stem}_[study::multiple_label $multiple] $corner]]
    }
    return [lsort -real -index 0 $points]
}

# Widths of one corner that a full-height pulse does not reach
proc plot::unreached {plan values corner} {
    return [lmap width [dict get $plan widths] {
        expr {[dict get $values [unreached_row $width] $corner] == 1 ? $width : [continue]}
    }]
}

# Write a file
proc plot::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Write the data files of the plots
proc plot::write_data {folder plan values} {
    foreach corner [dict get $plan corners] {

        # write the noise curve, reached widths only
        set lines [list "# least height of a pulse that reaches the output at $corner" "# width_ps height_vdd"]
        set unreached [unreached $plan $values $corner]
        foreach width [dict get $plan widths] {
            if {$width ni $unreached} {
                lappend lines "$width [format %g [dict get $values [height_row $width $corner] $corner]]"
            }
        }
        if {[llength $unreached] > 0} {
            lappend lines "# unreached at [join $unreached {, }] ps"
        }
        write [file join $folder noise_$corner.dat] [join $lines \n]\n

        # write the strike lines, one block each
        set blocks {}
        foreach node [dict get $plan nodes] {
            foreach state [dict get $plan states] {
                set lines [list "# n$node with the input at $state, $corner" "# charge_fc width_ps"]
                foreach point [strike_points $plan $values $corner $node $state] {
                    lappend lines [format "%g %g" {*}$point]
                }
                lappend blocks [join $lines \n]
            }
        }
        write [file join $folder strike_$corner.dat] [join $blocks \n\n\n]\n
    }
}

# Tics at 1, 2 and 5 of each decade from LOW to HIGH
proc plot::decade_tics {low high} {
    set tics {}
    for {set decade [expr {10.0 ** floor(log10($low))}]} {$decade <= $high} {set decade [expr {$decade * 10}]} {
        foreach step {1 2 5} {
            set tic [expr {$step * $decade}]
            if {$tic >= $low && $tic <= $high} {
                lappend tics [format %g $tic]
            }
        }
    }
    if {[llength $tics] == 0} {
        return autofreq
    }
    return "([join $tics {, }])"
}

# Gnuplot script that draws the three plots from the data files
proc plot::script {plan values} {
    set stages [llength [dict get $plan nodes]]
    set widths [dict get $plan widths]
    set lines [list \
        "# Transient study plots" \
        "# Written by study/plot.tcl; redraw in this folder with: gnuplot study.gp" "" \
        "# choose the terminal" \
        "if (!exists(\"terminal\")) \{" \
        "    terminal = strstrt(GPVAL_TERMINALS, \" pngcairo \") > 0 ? \"pngcairo\" : \"png\"" \
        "\}" \
        "set print \"-\"" \
        "print \"terminal \".terminal" \
        "set terminal @terminal size 960,600 font \"sans,10\"" \
        "set termoption noenhanced"]

    # draw the noise curve, whose heights are shares of the supply
    set clauses {}
    foreach corner [dict get $plan corners] {
        set title "$corner, [format %.2f [dict get [spec::corner $corner] vdd]] V"
        set unreached [unreached $plan $values $corner]
        if {[llength $unreached] == [llength $widths]} {
            lappend clauses "keyentry with linespoints title \"$title, unreached at every width\""
            continue
        }
        if {[llength $unreached] > 0} {
            append title ", unreached at [join $unreached {, }] ps"
        }
        lappend clauses "\"noise_$corner.dat\" using 1:2 with linespoints linewidth 2 title \"$title\""
    }
    lappend lines "" "# noise curve" \
        "set output \"noise.png\"" \
        "set title \"Least height of an input pulse that reaches n$stages of the zr_inv_4 chain\"" \
        "set xlabel \"Pulse width at half height (ps)\"" \
        "set ylabel \"Least height (share of the supply)\"" \
        "set logscale x" \
        "set xrange \[[format %g [expr {[lindex $widths 0] / 1.25}]]:[format %g [expr {[lindex $widths end] * 1.25}]]\]" \
        "set yrange \[0:1.05\]" \
        "set xtics ([join $widths {, }])" \
        "set grid" \
        "set key top right" \
        "plot [join $clauses ", \\\n     "]"

    # draw the strike lines of each corner
    foreach corner [dict get $plan corners] {
        set top 0
        set least ""
        set most 0
        set clauses {}
        set index 0
        foreach node [dict get $plan nodes] {
            foreach state [dict get $plan states] {
                foreach point [strike_points $plan $values $corner $node $state] {
                    lassign $point charge width
                    set top [expr {max($top, $width)}]
                    set least [expr {$least eq "" ? $charge : min($least, $charge)}]
                    set most [expr {max($most, $charge)}]
                }
                set critical [dict get $values strike_n${node}_${state}_qcrit $corner]
                lappend clauses "\"strike_$corner.dat\" index $index using 1:2 with linespoints linewidth 2\
title \"n$node, input $state, qcrit [format %.1f $critical] fC\""
                incr index
            }
        }
        set top [expr {$top > 0 ? $top * 1.1 : 1}]
        set multiples [join [lmap multiple [dict get $plan multiples] {format %g $multiple}] {, }]
        set corner_data [spec::corner $corner]
        lappend lines "" "# strike lines at $corner" \
            "reset" \
            "set output \"strike_$corner.png\"" \
            "set title \"Output width at n$stages after a strike, $corner ([format %.2f [dict get $corner_data vdd]] V,\
[dict get $corner_data temp] C); points at the spec charges and at $multiples times qcrit\"" \
            "set xlabel \"Charge (fC)\"" \
            "set ylabel \"Output width at half supply (ps)\"" \
            "set logscale x" \
            "set xrange \[[format %g [expr {$least / 1.25}]]:[format %g [expr {$most * 1.25}]]\]" \
            "set xtics [decade_tics [expr {$least / 1.25}] [expr {$most * 1.25}]]" \
            "set yrange \[0:[format %g $top]\]" \
            "set grid" \
            "set key outside right top" \
            "plot [join $clauses ", \\\n     "]"
    }
    lappend lines "" "unset output"
    return [join $lines \n]\n
}

# Markdown tables of the critical charges and the noise curve
proc plot::table {plan values paths} {
    set corners [dict get $plan corners]
    set stages [llength [dict get $plan nodes]]
    set lines [list "# Transient study" "" "From [join [lmap path $paths {string cat ` $path `}] {, }]." "" \
        "Critical charge (fC) of a strike on each node of the zr_inv_4 chain, by the state of its input." "" \
        "| Node | Input | [join $corners { | }] |" \
        "|---|---|[string repeat ---:| [llength $corners]]"]
    foreach node [dict get $plan nodes] {
        foreach state [dict get $plan states] {
            set cells [lmap corner $corners {format %.1f [dict get $values strike_n${node}_${state}_qcrit $corner]}]
            lappend lines "| n$node | $state | [join $cells { | }] |"
        }
    }

    # list the noise curve
    lappend lines "" \
        "Least height of an input pulse that reaches n$stages, as a share of the supply;\
unreached where a pulse at the full supply does not." "" \
        "| Width (ps) | [join $corners { | }] |" \
        "|---:|[string repeat ---:| [llength $corners]]"
    foreach width [dict get $plan widths] {
        set cells {}
        foreach corner $corners {
            if {[dict get $values [unreached_row $width] $corner] == 1} {
                lappend cells unreached
            } else {
                lappend cells [format %.3f [dict get $values [height_row $width $corner] $corner]]
            }
        }
        lappend lines "| $width | [join $cells { | }] |"
    }
    return [join $lines \n]\n
}

# Path of a program on PATH, or empty
proc plot::find_program {name} {
    global env
    if {![info exists env(PATH)]} {
        return ""
    }
    foreach folder [split $env(PATH) :] {
        set path [file join [expr {$folder eq "" ? "." : $folder}] $name]
        if {[file isfile $path] && [file executable $path]} {
            return [file normalize $path]
        }
    }
    return ""
}

# Run gnuplot on the script in FOLDER and check every plot it had to write
proc plot::draw {folder plan} {
    set gnuplot [find_program gnuplot]
    if {$gnuplot eq ""} {
        error "plot: gnuplot is not on PATH"
    }
    set plots [list noise.png {*}[lmap corner [dict get $plan corners] {string cat strike_$corner.png}]]
    foreach name $plots {
        file delete [file join $folder $name]
    }

    # Gnuplot runs in the folder so that the script names its files as a reader would
    set here [pwd]
    cd $folder
    set failed [catch {exec $gnuplot study.gp 2>@1} output options]
    cd $here
    foreach line [split [string trim $output] \n] {
        if {$line ne "" && $line ne "child process exited abnormally"} {
            say "gnuplot: $line"
        }
    }
    if {$failed} {
        set code [dict get $options -errorcode]
        set reason [expr {[lindex $code 0] eq "CHILDSTATUS" ? "exit [lindex $code 2]" : $output}]
        error "plot: gnuplot failed on [file join $folder study.gp] ($reason)"
    }

    # check each plot
    foreach name $plots {
        set path [file join $folder $name]
        if {![file isfile $path] || [file size $path] == 0} {
            error "plot: gnuplot wrote no $path from [file join $folder study.gp]"
        }
    }
    say "drew [join $plots {, }] in $folder"
}

# Read the values, write the data, the script and the table, and draw
proc plot::main {arguments} {
    variable root
    set folder [file join $root build study]
    set spec_path ""
    set config [file join $root signoff zora.toml]

    # take the options
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option]
        if {$option ni {-out -spec -config}} {
            error "plot: unknown option $option"
        }
        if {[llength $arguments] == 0} {
            error "plot: $option needs a value"
        }
        set arguments [lassign $arguments value]
        switch -- $option {
            -out {set folder $value}
            -spec {set spec_path $value}
            -config {set config $value}
        }
    }
    if {[llength $arguments] == 0} {
        error "plot: name at least one values.csv\nusage: tclsh study/plot.tcl ?-out FOLDER? ?-spec LIMITS? ?-config CONFIG? VALUES.csv ..."
    }

    # read the spec and the values
    spec::load $spec_path
    set plan [plan $config]
    set values {}
    set places {}
    foreach path $arguments {
        read_values $path $plan values places
    }
    check_complete $plan $values $arguments

    # write the data, the script and the table
    file mkdir $folder
    write_data $folder $plan $values
    write [file join $folder study.gp] [script $plan $values]
    say "wrote the data and [file join $folder study.gp]"
    write [file join $folder study.md] [table $plan $values $arguments]
    say "wrote [file join $folder study.md]"

    draw $folder $plan
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plot::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
