# Deliberate test bug: moves the input pin of the built zr_inv_4 LEF off its shape.
# The A rectangle is shifted half a site to the left, where the cell has no li1.

set path build/lef/zr_inv_4.lef
set channel [open $path r]
set text [read $channel]
close $channel

set old "RECT 1.065 1.360 1.235 2.380 ;"
set new "RECT 0.835 1.360 1.005 2.380 ;"
if {[string first $old $text] < 0} {
    puts stderr "lef_pin_off: no A rectangle '$old' in $path"
    exit 1
}
set channel [open $path w]
puts -nonewline $channel [string map [list $old $new] $text]
close $channel
puts "lef_pin_off: moved pin A of zr_inv_4 in $path"
