# Committed layouts against their drawing scripts

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set scratch [makeDirectory draw_scratch]

# Read a .mag without its timestamp line
proc layout_text {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return [join [lsearch -all -inline -not -regexp $lines {^timestamp }] \n]
}

foreach script [lsort [glob -directory [file join $root magic draw] zr_*.tcl]] {
    set cell [file rootname [file tail $script]]
    test draw-$cell "$cell.mag is what its drawing script writes" -body {
        exec env ZORA_CELLS=$scratch magic -dnull -noconsole -rcfile $magicrc $script </dev/null 2>@1
        expr {[layout_text [file join $scratch $cell $cell.mag]] eq [layout_text [file join $root cells $cell $cell.mag]]}
    } -result 1
}

cleanupTests
