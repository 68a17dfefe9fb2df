# Flow platform tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root block platform.tcl]
set scratch [makeDirectory platform_scratch]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Settings of a written config.mk as a dict
proc settings {path} {
    set result {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^export (\w+) \??= ?(.*)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# platform from the built views
test platform-1.1 {the platform is written from the built views} -body {
    set folder [file join $scratch zora]
    lassign [platform::write $folder] distance fillers
    puts "    tap distance $distance um, fillers $fillers"
    list $distance $fillers
} -result {14.720 zr_fill_1}

test platform-1.2 {the settings name the site, the tap, the filler and both tie ports} -body {
    set config [settings [file join $scratch zora config.mk]]
    lmap name {PLACE_SITE TAP_CELL_NAME FILL_CELLS TIEHI_CELL_AND_PORT TIELO_CELL_AND_PORT CORNERS} {
        dict get $config $name
    }
} -result {zr_site zr_tap_1 zr_fill_1 {zr_tiehilo_1 HI} {zr_tiehilo_1 LO} {tt ss}}

test platform-1.3 {the tapcell script carries the derived distance} -body {
    lindex [split [string trim [read_text [file join $scratch zora tapcell.tcl]]] \n] end
} -result {tapcell -distance 14.720 -tapcell_master zr_tap_1}

test platform-1.4 {follow-pin rails are met1, 0.96 um wide} -body {
    regexp -line -inline {^add_pdn_stripe .*-followpins$} [read_text [file join $scratch zora pdn.tcl]]
} -result {{add_pdn_stripe -grid grid -layer met1 -width 0.96 -followpins}}

test platform-1.5 {li1 tracks at the pin pitch and offset} -body {
    regexp -line -inline {^make_tracks li1 .*$} [read_text [file join $scratch zora make_tracks.tcl]]
} -result {{make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34}}

test platform-1.6 {the merged LEF has the site first, every cell and one header} -body {
    set text [read_text [file join $scratch zora lef zora.lef]]
    set macros [regexp -all -inline -line {^MACRO \S+} $text]
    list [regexp -all {VERSION} $text] [regexp -all {END LIBRARY} $text] [regexp {NOWIREEXTENSIONATPIN} $text] \
        [expr {[string first "SITE zr_site" $text] < [string first MACRO $text]}] [llength $macros]
} -result {1 1 0 1 6}

test platform-1.7 {a second write leaves unchanged files untouched} -body {
    set path [file join $scratch zora config.mk]
    file mtime $path 1000
    platform::write [file join $scratch zora]
    file mtime $path
} -result 1000

# missing views
test platform-2.1 {a missing view fails with its path} -body {
    platform::take [file join $scratch missing.lib] [file join $scratch copy]
} -returnCodes error -match glob -result {platform: missing view */missing.lib}

test platform-2.2 {a missing LEF fails the merge} -body {
    platform::merge_lef [list [file join $scratch missing.lef]] [file join $scratch merged.lef]
} -returnCodes error -match glob -result {platform: missing view */missing.lef}

cleanupTests
