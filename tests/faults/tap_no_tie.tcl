# Deliberate test bug: drops one well contact of zr_tap_1, so that well no longer reaches its rail.

set contacts {
    nwell "<< nsubdiffcont >>\nrect 29 985 63 1019\n"
    substrate "<< psubdiffcont >>\nrect 29 69 63 103\n"
}
set well [lindex $argv 0]
if {![dict exists $contacts $well]} {
    puts stderr "tap_no_tie: usage: tclsh tests/faults/tap_no_tie.tcl nwell|substrate"
    exit 1
}

# Cut the contact from the copy's layout
set path cells/zr_tap_1/zr_tap_1.mag
set channel [open $path r]
set text [read $channel]
close $channel
set old [subst -nocommands -novariables [dict get $contacts $well]]
if {[string first $old $text] < 0} {
    puts stderr "tap_no_tie: no $well contact in $path"
    exit 1
}
set channel [open $path w]
puts -nonewline $channel [string map [list $old ""] $text]
close $channel
puts "tap_no_tie: removed the $well contact of zr_tap_1 in $path"

# Rebuild the views; make may see the copied GDS as new as the edit
if {[catch {exec make -W $path build/gds/zr_tap_1.gds 2>@1} output]} {
    puts stderr $output
    exit 1
}
puts $output
