# Deliberate test bug: makes the SIZE of the built zr_inv_4 LEF one site wider than its layout.

set path build/lef/zr_inv_4.lef
set channel [open $path r]
set text [read $channel]
close $channel

set old "SIZE 2.300 BY 5.440 ;"
set new "SIZE 2.760 BY 5.440 ;"
if {[string first $old $text] < 0} {
    puts stderr "lef_size_wider: no '$old' in $path"
    exit 1
}
set channel [open $path w]
puts -nonewline $channel [string map [list $old $new] $text]
close $channel
puts "lef_size_wider: widened zr_inv_4 in $path"
