# Deliberate test bug: swaps one cell's rise and fall delay and transition tables in a built Liberty.

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tests/faults/swap_tables.tcl LIBERTY CELL"
    exit 1
}
lassign $argv path cell
if {[catch {open $path r} channel]} {
    puts stderr "swap_tables: cannot read $path"
    exit 1
}
set text [read $channel]
close $channel

# Find the cell group by its braces
set start [string first "cell ($cell) \{" $text]
if {$start < 0} {
    puts stderr "swap_tables: no cell $cell in $path"
    exit 1
}
set depth 0
for {set index $start} {$index < [string length $text]} {incr index} {
    switch -- [string index $text $index] {
        "\{" {incr depth}
        "\}" {if {[incr depth -1] == 0} break}
    }
}

# Swap the table names inside it
set body [string range $text $start $index]
set swapped [string map {"cell_rise (" "cell_fall (" "cell_fall (" "cell_rise (" \
    "rise_transition (" "fall_transition (" "fall_transition (" "rise_transition ("} $body]
if {$swapped eq $body} {
    puts stderr "swap_tables: $cell has no delay table in $path"
    exit 1
}
set channel [open $path w]
puts -nonewline $channel [string replace $text $start $index $swapped]
close $channel
puts "swap_tables: swapped the rise and fall tables of $cell in $path"
