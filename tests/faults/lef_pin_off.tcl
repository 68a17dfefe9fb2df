# Deliberate test bug: moves the input pin of the built zr_inv_4 LEF off its shape.
# The first A rectangle is shifted half a site to the left, where the cell has no li1.

set path build/lef/zr_inv_4.lef
set channel [open $path r]
set text [read $channel]
close $channel

# Find the first rectangle of PIN A
set start [string first "PIN A\n" $text]
if {$start < 0 || ![regexp -start $start -indices {RECT [^;]*;} $text whole]} {
    puts stderr "lef_pin_off: no rectangle of pin A in $path"
    exit 1
}
lassign $whole first last
lassign [string range $text $first $last] keyword x1 y1 x2 y2
set moved [format "RECT %.3f %s %.3f %s ;" [expr {$x1 - 0.23}] $y1 [expr {$x2 - 0.23}] $y2]

set channel [open $path w]
puts -nonewline $channel [string replace $text $first $last $moved]
close $channel
puts "lef_pin_off: moved pin A of zr_inv_4 in $path to $moved"
