# Transient study plot tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spec.tcl]
set cases [file join $root tests cases plot]
set scratch [makeDirectory plot_scratch]
set small [list -spec [file join $cases small.limits.toml] -config [file join $cases small.toml]]

# Run the plot script and return its exit status and its output lines
proc plot_command {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root study plot.tcl] {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    return [list $status [lsearch -all -inline -not [split $output \n] "child process exited abnormally"]]
}

# Run it on the small spec into a scratch folder; the status and the last line
proc plot_small {name args} {
    lassign [plot_command -out [file join $::scratch $name] {*}$::small {*}$args] status lines
    return [list $status [lindex $lines end]]
}

# Read a file into its lines
proc text_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split [string trimright $text \n] \n]
}

# Write lines into a scratch file and return its path
proc scratch_csv {name lines} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Rows of the tables in study.md, without the header and rule rows
proc table_rows {folder} {
    set rows {}
    foreach line [text_lines [file join $folder study.md]] {
        if {[regexp {^\| (n\d|\d)} $line]} {
            lappend rows [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        }
    }
    return $rows
}

# Width and height of a PNG, or an empty list if it is not one
proc png_size {path} {
    set channel [open $path rb]
    set head [read $channel 24]
    close $channel
    if {[string range $head 0 7] ne "\x89PNG\r\n\x1a\n" || [string range $head 12 15] ne "IHDR"} {
        return {}
    }
    binary scan [string range $head 16 23] II width height
    return [list $width $height]
}

# Blocks of a gnuplot data file, each a list of its data lines
proc data_blocks {path} {
    set blocks {}
    foreach block [split [regsub -all {\n\n\n} [join [text_lines $path] \n] \x01] \x01] {
        lappend blocks [lsearch -all -inline -not [split $block \n] #*]
    }
    return $blocks
}

set complete [file join $cases complete.csv]
set complete_lines [text_lines $complete]
set header [lindex $complete_lines 0]
set body [lrange $complete_lines 1 end]

# a complete case
puts "plot.test: drawing the complete small case"
set complete_run [plot_command -out [file join $scratch complete] {*}$small $complete]

test plot-1.1 {a complete values file for both corners draws the three plots} -body {
    set folder [file join $scratch complete]
    list [lindex $complete_run 0] [lindex $complete_run 1 end] \
        [lmap name {noise.png strike_tt.png strike_ss.png} {png_size [file join $folder $name]}]
} -match glob -result {0 {plot: drew noise.png, strike_tt.png, strike_ss.png in */complete} {{960 600} {960 600} {960 600}}}

test plot-1.2 {the run prints its progress} -body {
    lmap line [lindex $complete_run 1] {regsub {: .*} $line {}}
} -result [lrepeat 5 plot]

test plot-1.3 {the table holds each critical charge in its own cell} -body {
    lrange [table_rows [file join $scratch complete]] 0 3
} -result {{n1 0 31.7 25.4} {n1 1 44.9 48.8} {n2 0 27.3 21.5} {n2 1 52.7 58.6}}

test plot-1.4 {the table holds each least height in its own cell, unreached where a full-height pulse does not reach} -body {
    lrange [table_rows [file join $scratch complete]] 4 end
} -result {{20 unreached 1.000} {100 0.600 0.800} {300 0.400 0.200} {600 0.300 0.250}}

test plot-1.5 {the noise data leave the unreached width out and the key names it} -body {
    set folder [file join $scratch complete]
    list [data_blocks [file join $folder noise_tt.dat]] [data_blocks [file join $folder noise_ss.dat]] \
        [regexp {"noise_tt.dat" [^\n]*title "tt, 1.80 V, unreached at 20 ps"} [join [text_lines [file join $folder study.gp]] \n]]
} -result {{{{100 0.6} {300 0.4} {600 0.3}}} {{{20 1} {100 0.8} {300 0.2} {600 0.25}}} 1}

test plot-1.6 {a strike line has points at the spec charges and at the multiples of its critical charge} -body {
    set blocks [data_blocks [file join $scratch complete strike_tt.dat]]
    list [llength $blocks] [lindex $blocks 0] [lindex $blocks 3]
} -result {4 {{20 0} {47.6074 74.2} {60 118.4} {95.2148 162.9}} {{20 0} {60 38.5} {79.1016 85.1} {158.203 176.4}}}

test plot-1.7 {the script names one line a node and state, titled with its critical charge} -body {
    set text [join [text_lines [file join $scratch complete study.gp]] \n]
    regexp -all -inline {"strike_ss.dat" index \d [^\n]*title "[^"]*"} $text
} -result {{"strike_ss.dat" index 0 using 1:2 with linespoints linewidth 2 title "n1, input 0, qcrit 25.4 fC"}\
{"strike_ss.dat" index 1 using 1:2 with linespoints linewidth 2 title "n1, input 1, qcrit 48.8 fC"}\
{"strike_ss.dat" index 2 using 1:2 with linespoints linewidth 2 title "n2, input 0, qcrit 21.5 fC"}\
{"strike_ss.dat" index 3 using 1:2 with linespoints linewidth 2 title "n2, input 1, qcrit 58.6 fC"}}

# the corners swapped, and the lines in the other order
test plot-2.1 {swapped corners swap every critical charge and least height in the table} -body {
    puts "plot.test: drawing the case with its corners swapped"
    set swapped [scratch_csv swapped.csv [list $header {*}[lmap line $body {
        string map {_tt,tt, _ss,ss, _ss,ss, _tt,tt, ,tt, ,ss, ,ss, ,tt,} $line}]]]
    lassign [plot_small swapped $swapped] status
    list $status [table_rows [file join $scratch swapped]]
} -result {0 {{n1 0 25.4 31.7} {n1 1 48.8 44.9} {n2 0 21.5 27.3} {n2 1 58.6 52.7} {20 1.000 unreached} {100 0.800 0.600}\
{300 0.200 0.400} {600 0.250 0.300}}}

test plot-2.2 {the lines in reverse order give the same table} -body {
    puts "plot.test: drawing the case with its lines reversed"
    lassign [plot_small reversed [scratch_csv reversed.csv [list $header {*}[lreverse $body]]]] status
    list $status [expr {[table_rows [file join $scratch reversed]] eq [table_rows [file join $scratch complete]]}]
} -result {0 1}

test plot-2.3 {values files split by corner merge} -body {
    puts "plot.test: drawing the case from two files split by corner"
    set tt [scratch_csv tt.csv [list $header {*}[lsearch -all -inline $body *,tt,*]]]
    set ss [scratch_csv ss.csv [list $header {*}[lsearch -all -inline $body *,ss,*]]]
    lassign [plot_small split $ss $tt] status
    list $status [expr {[table_rows [file join $scratch split]] eq [table_rows [file join $scratch complete]]}]
} -result {0 1}

test plot-2.4 {the same row at the same value in two files passes} -body {
    lassign [plot_command -out [file join $scratch twice] {*}$small $complete $complete] status lines
    list $status [lrange $lines 0 1]
} -match glob -result {0 {{plot: read 55 study rows from */complete.csv} {plot: read 0 study rows from */complete.csv}}}

test plot-2.5 {a values file with CRLF line ends passes} -body {
    set path [file join $scratch crlf.csv]
    set channel [open $path w]
    fconfigure $channel -translation crlf
    puts $channel [join $complete_lines \n]
    close $channel
    lindex [plot_small crlf $path] 0
} -result 0

test plot-2.6 {a corner that no pulse reaches at any width is drawn as a key note alone} -body {
    puts "plot.test: drawing a case where no pulse reaches at ss"
    set lines [lsearch -all -inline -not -regexp $body {^noise_w\d+_ss,}]
    set unreached [scratch_csv unreached.csv [list $header {*}[lmap line $lines {
        regsub {^(noise_w\d+_unreached,ss),[^,]*,} $line {\1,1.0,}}]]]
    lassign [plot_small unreached $unreached] status
    set text [join [text_lines [file join $scratch unreached study.gp]] \n]
    list $status [lrange [table_rows [file join $scratch unreached]] 4 end] \
        [regexp {keyentry with linespoints title "ss, 1.60 V, unreached at every width"} $text] \
        [png_size [file join $scratch unreached noise.png]]
} -result {0 {{20 unreached unreached} {100 0.600 unreached} {300 0.400 unreached} {600 0.300 unreached}} 1 {960 600}}

# inputs that must fail
test plot-3.1 {no values file fails} -body {
    lassign [plot_command -out [file join $scratch none] {*}$small] status lines
    list $status [lindex $lines 0]
} -result {1 {plot: name at least one values.csv}}

test plot-3.2 {a missing values file fails} -body {
    plot_small none [file join $cases nowhere.csv]
} -match glob -result {1 {plot: cannot read */nowhere.csv}}

test plot-3.3 {a garbled header fails on line 1} -body {
    plot_small none [file join $cases garbled_header.csv]
} -match glob -result {1 {plot: */garbled_header.csv:1: header is not row,where,value,unit,netlist: row,where,value,unit}}

test plot-3.4 {a line short of a field fails on its line} -body {
    plot_small none [file join $cases garbled_line.csv]
} -match glob -result {1 {plot: */garbled_line.csv:3: not five fields of row,where,value,unit,netlist: strike_n1_0_q060,tt,118.4,ps}}

test plot-3.5 {a value that is no number fails, and so does nan} -body {
    list [plot_small none [file join $cases not_numeric.csv]] [plot_small none [file join $cases not_finite.csv]]
} -match glob -result {{1 {plot: */not_numeric.csv:3: value 'wide' is not a number: strike_n1_0_q060,tt,wide,ps,layout}}\
{1 {plot: */not_finite.csv:3: value 'nan' is not a number: strike_n1_0_qcrit,tt,nan,fC,layout}}}

test plot-3.6 {a row twice with another value fails, naming both lines} -body {
    plot_small none [file join $cases duplicate.csv]
} -match glob -result {1 {plot: */duplicate.csv:4: strike_n1_0_qcrit at tt is 32.2265625 here and 31.73828125 on */duplicate.csv:2}}

test plot-3.7 {a row twice with another value in a second file fails} -body {
    set changed [scratch_csv changed.csv [list $header {*}[lmap line $body {
        expr {[string match noise_w100_ss,ss,* $line] ? "noise_w100_ss,ss,0.9,,layout" : $line}}]]]
    plot_small none $complete $changed
} -match glob -result {1 {plot: */changed.csv:54: noise_w100_ss at ss is 0.9 here and 0.8 on */complete.csv:54}}

test plot-3.8 {a missing row fails, naming it and its corner} -body {
    plot_small none [scratch_csv missing.csv [list $header {*}[lsearch -all -inline -not $body strike_n2_1_x3,ss,*]]]
} -match glob -result {1 {plot: no row strike_n2_1_x3 at ss in */missing.csv}}

test plot-3.9 {a missing corner fails} -body {
    plot_small none [scratch_csv tt_only.csv [list $header {*}[lsearch -all -inline $body *,tt,*]]]
} -match glob -result {1 {plot: no row strike_n1_0_q020 at ss and 23 more in */tt_only.csv}}

test plot-3.10 {a missing unreached flag, and a reached width without its least height, fail} -body {
    list [plot_small none [scratch_csv no_flag.csv [list $header {*}[lsearch -all -inline -not $body noise_w300_unreached,tt,*]]]] \
        [plot_small none [scratch_csv no_height.csv [list $header {*}[lsearch -all -inline -not $body noise_w600_ss,ss,*]]]]
} -match glob -result {{1 {plot: no row noise_w300_unreached at tt in */no_flag.csv}}\
{1 {plot: no row noise_w600_ss at ss in */no_height.csv}}}

test plot-3.11 {a corner or a node that the spec does not name fails} -body {
    list [plot_small none [file join $cases other_corner.csv]] [plot_small none [file join $cases other_node.csv]]
} -match glob -result {{1 {plot: */other_corner.csv:2: ff is not a corner of the spec: *}}\
{1 {plot: */other_node.csv:2: strike_n3_0_qcrit is not a study row of the spec: *}}}

test plot-3.12 {a critical charge of 0 and a negative width fail} -body {
    list [plot_small none [file join $cases zero_qcrit.csv]] [plot_small none [file join $cases negative_width.csv]]
} -match glob -result {{1 {plot: */zero_qcrit.csv:2: critical charge 0.0 fC is not above 0: *}}\
{1 {plot: */negative_width.csv:2: width -4.2 is below 0: *}}}

test plot-3.13 {a least height beside an unreached flag fails} -body {
    plot_small none [scratch_csv both.csv [list {*}$complete_lines noise_w020_tt,tt,0.9,,layout]]
} -result {1 {plot: noise_w020_tt at tt holds a least height, but noise_w020_unreached is 1 there}}

test plot-3.14 {a least height at the other corner's row fails} -body {
    plot_small none [scratch_csv other_row.csv [list {*}$complete_lines noise_w100_tt,ss,0.6,,layout]]
} -match glob -result {1 {plot: */other_row.csv:63: noise_w100_tt is a row of tt, not of ss: noise_w100_tt,ss,0.6,,layout}}

test plot-3.15 {an unreached flag neither 0 nor 1, and a least height of 0 or above 1, fail} -body {
    lmap {row value} {noise_w300_unreached,tt 0.5 noise_w300_tt,tt 0.0 noise_w300_tt,tt 1.2} {
        set lines [lmap line $body {expr {[string match $row,* $line] ? "$row,$value,,layout" : $line}}]
        lindex [plot_small none [scratch_csv bad_value.csv [list $header {*}$lines]]] 1
    }
} -match glob -result {{plot: */bad_value.csv:55: unreached flag 0.5 is neither 0 nor 1: *}\
{plot: */bad_value.csv:57: least height 0.0 is not a share of the supply above 0: *}\
{plot: */bad_value.csv:57: least height 1.2 is not a share of the supply above 0: *}}

test plot-3.16 {an unknown option fails} -body {
    plot_small none -size 2 $complete
} -result {1 {plot: unknown option -size}}

# gnuplot and its terminal
set saved_path $env(PATH)

# A folder holding a stand-in gnuplot with the shell BODY
proc stand_in {name body} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set path [file join $folder gnuplot]
    set channel [open $path w]
    puts $channel "#!/bin/sh\n$body"
    close $channel
    file attributes $path -permissions 0755
    return $folder
}

test plot-4.1 {no gnuplot on PATH fails} -body {
    set empty [file join $scratch empty]
    file mkdir $empty
    set env(PATH) $empty
    plot_small no_gnuplot $complete
} -cleanup {
    set env(PATH) $saved_path
} -result {1 {plot: gnuplot is not on PATH}}

test plot-4.2 {gnuplot exiting non-zero fails, and its output is printed} -body {
    set env(PATH) [stand_in failing {echo 'line 12: unknown command' >&2; exit 3}]:$saved_path
    lassign [plot_command -out [file join $scratch failing_run] {*}$small $complete] status lines
    list $status [lrange $lines end-1 end]
} -cleanup {
    set env(PATH) $saved_path
} -match glob -result {1 {{plot: gnuplot: line 12: unknown command} {plot: gnuplot failed on */failing_run/study.gp (exit 3)}}}

test plot-4.3 {gnuplot that writes no plot fails, whatever an earlier run left} -body {
    set folder [file join $scratch silent_run]
    file mkdir $folder
    close [open [file join $folder noise.png] w]
    set env(PATH) [stand_in silent {exit 0}]:$saved_path
    plot_small silent_run $complete
} -cleanup {
    set env(PATH) $saved_path
} -match glob -result {1 {plot: gnuplot wrote no */silent_run/noise.png from */silent_run/study.gp}}

test plot-4.4 {the script picks pngcairo where gnuplot has it} -body {
    set terminals [exec gnuplot -e {set print "-"; print GPVAL_TERMINALS}]
    list [expr {"pngcairo" in $terminals}] [lsearch -inline [lindex $complete_run 1] "plot: gnuplot: terminal *"]
} -result {1 {plot: gnuplot: terminal pngcairo}}

test plot-4.5 {a reader redraws the plots with the png terminal from the folder} -body {
    puts "plot.test: redrawing the complete case with the png terminal"
    set folder [file join $scratch redrawn]
    file delete -force $folder
    file copy [file join $scratch complete] $folder
    foreach name {noise.png strike_tt.png strike_ss.png} {
        file delete [file join $folder $name]
    }
    set here [pwd]
    cd $folder
    set failed [catch {exec gnuplot -e {terminal = "png"} study.gp 2>@1} output]
    cd $here
    list $failed $output [lmap name {noise.png strike_tt.png strike_ss.png} {png_size [file join $folder $name]}]
} -result {0 {terminal png} {{960 600} {960 600} {960 600}}}

# the project's spec and study rows
puts "plot.test: drawing a case with every row of signoff/study.toml"
set study_rows [lmap entry [dict get [spec::read [file join $root signoff study.toml]] spec] {
    set name [dict get $entry name]
    expr {[regexp {^(strike_n\d_\d_(q\d{3}|qcrit|x[0-9p]+)|noise_w\d{3,4}_(unreached|tt|ss))$} $name] ? $name : [continue]}
}]
set project_lines [list $header]
foreach corner {tt ss} {
    foreach row $study_rows {
        if {[regexp {^noise_w(\d+)_(\w+)$} $row -> width kind]} {

            # widths below 30 ps reach n4 at neither corner
            set width [scan $width %d]
            if {$kind eq "unreached"} {
                lappend project_lines "$row,$corner,[expr {$width < 30}],,layout"
            } elseif {$kind eq $corner && $width >= 30} {
                lappend project_lines "$row,$corner,[expr {$corner eq "tt" ? 0.5 : 0.6}],,layout"
            }
            continue
        }
        if {[regexp {^strike_n(\d)_(\d)_(.*)$} $row -> node state point]} {
            set critical [expr {20.0 + 5 * $node + 3 * $state + ($corner eq "ss" ? 4 : 0)}]
            if {$point eq "qcrit"} {
                set value $critical
            } elseif {[regexp {^q(\d+)$} $point -> charge]} {
                set charge [scan $charge %d]
                set value [expr {$charge > $critical ? 50 + 40 * log($charge / $critical) : 0}]
            } else {
                set value [expr {50 + 40 * log([string map {p .} [string range $point 1 end]])}]
            }
        }
        lappend project_lines "$row,$corner,$value,,layout"
    }
}
set project_run [plot_command -out [file join $scratch project] [scratch_csv project.csv $project_lines]]

test plot-5.1 {every study row of the project's configuration is read and drawn} -body {
    list [llength $study_rows] [lindex $project_run 0] [lindex $project_run 1 0] \
        [lmap name {noise.png strike_tt.png strike_ss.png} {png_size [file join $scratch project $name]}]
} -match glob -result {199 0 {plot: read 368 study rows from */project.csv} {{960 600} {960 600} {960 600}}}

test plot-5.2 {each strike plot has eight lines of nineteen points} -body {
    set text [join [text_lines [file join $scratch project study.gp]] \n]
    list [regexp -all {"strike_tt.dat" index \d} $text] [regexp -all {"strike_ss.dat" index \d} $text] \
        [lsort -unique [lmap block [data_blocks [file join $scratch project strike_ss.dat]] {llength $block}]]
} -result {8 8 19}

test plot-5.3 {the table has a critical charge for each node and state and a noise line for each width} -body {
    set rows [table_rows [file join $scratch project]]
    list [llength $rows] [lindex $rows 0] [lindex $rows 7] [lindex $rows 8] [lindex $rows end]
} -result {21 {n1 0 25.0 29.0} {n4 1 43.0 47.0} {10 unreached unreached} {1000 0.500 0.600}}

# Leave no globals behind for the test files that follow in this interpreter
foreach name {cases scratch small complete complete_lines header body complete_run folder blocks text swapped
        unreached status tt ss path channel changed saved_path empty terminals here failed output study_rows project_lines
        corner row node state point critical value charge width project_run rows entry block line lines -> name kind} {
    unset -nocomplain -- $name
}
cleanupTests
