# Driver behaviour with one broken cell

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set copy [makeDirectory driver_copy]

# Copy the sources that the views need, then garble one layout
foreach item {Makefile cells magic tcl signoff scripts} {
    file copy -force [file join $root $item] $copy
}
set channel [open [file join $copy cells zr_fill_1 zr_fill_1.mag] w]
puts $channel garbage
close $channel

test driver-1.1 {a broken cell fails the views stage but the other cells are built} -body {
    set status [catch {exec make -C $copy -k views 2>@1} output]
    list $status \
        [file exists [file join $copy build gds zr_inv_4.gds]] \
        [file exists [file join $copy build gds zr_tap_1.gds]] \
        [file exists [file join $copy build gds zr_fill_1.gds]] \
        [regexp {views: zr_fill_1: no FIXED_BBOX} $output]
} -result {1 1 1 0 1}

cleanupTests
