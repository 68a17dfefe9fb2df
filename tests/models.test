# Model include tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spec.tcl]
source [file join $root tcl ngspice.tcl]
source [file join $root tcl models.tcl]
spec::load
set scratch [makeDirectory models_scratch]

# Name a case file
proc models_case {name} {
    return [file join $::root tests cases models $name]
}

# Small library of the error and content cases
proc small_library {} {
    return [models_case small.lib.spice]
}

# Lines of a file
proc lines_of {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split [string trimright $text \n] \n]
}

# Included file names of an include, without their folders
proc included_files {path} {
    set names {}
    foreach line [lines_of $path] {
        if {[regexp {^\.include "(.*)"$} $line -> included]} {
            lappend names [file tail $included]
        }
    }
    return $names
}

# Write the bench of one corner, loading the models through LINE
proc write_bench {path corner line} {
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set data [file rootname [file tail $path]].txt
    set lines [list "* drain currents at [dict get $corner name], gates fully on, drains at half the supply" \
        $line \
        ".include \"[models_case devices.spice]\"" \
        ".temp [dict get $corner temp]" \
        "Vpwr vpwr 0 $vdd" \
        "Vnfet nfet_drain 0 $half" \
        "Vpfet pfet_drain 0 $half" \
        "Vhvt hvt_drain 0 $half" \
        "Xdevices nfet_drain pfet_drain hvt_drain vpwr devices" \
        .control \
        op \
        "let nfet = vnfet#branch" \
        "let pfet = vpfet#branch" \
        "let hvt = vhvt#branch" \
        "set wr_singlescale" \
        "set numdgt=15" \
        "wrdata $data nfet pfet hvt" \
        "echo \"RESULT nfet=\$&nfet pfet=\$&pfet hvt=\$&hvt\"" \
        .endc .end]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Run the benches of both corners each way once: {CORNER {full {..} include {..}} ..}
proc bench_currents {} {
    global scratch
    if {[info exists ::models_currents]} {
        return $::models_currents
    }
    set folder [ngspice::prepare [file join $scratch agree]]
    set jobs {}
    foreach name {tt ss} {
        set corner [spec::corner $name]
        set include [models::include $corner [list [models_case devices.spice]] [file join $folder models]]
        write_bench [file join $folder ${name}_full.sp] $corner ".lib \"[models::library]\" [dict get $corner process]"
        write_bench [file join $folder ${name}_include.sp] $corner ".include \"$include\""
        foreach way {full include} {
            lappend jobs [dict create deck ${name}_$way.sp count 1 keys {nfet pfet hvt}]
        }
    }
    puts "models.test: running the benches of tt and ss with the full library and with the include"
    set started [clock milliseconds]
    ngspice::run $folder $jobs
    puts [format "models.test: benches done in %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]

    # Read the currents at full precision
    set result {}
    foreach name {tt ss} {
        foreach way {full include} {
            set rows [lines_of [file join $folder ${name}_$way.txt]]
            if {[llength $rows] != 1 || [llength [lindex $rows 0]] != 4} {
                error "${name}_$way.txt: expected one row of the scale and three currents"
            }
            lassign [lindex $rows 0] scale nfet pfet hvt
            dict set result $name $way [dict create nfet $nfet pfet $pfet hvt $hvt]
        }
    }
    set ::models_currents $result
    return $result
}

# Devices whose currents the two ways give further apart than a billionth, or that carry no current
proc disagreements {name} {
    set currents [dict get [bench_currents] $name]
    set wrong {}
    foreach device {nfet pfet hvt} {
        set full [dict get $currents full $device]
        set include [dict get $currents include $device]
        puts "models.test: $name $device full $full A, include $include A"
        if {abs($full) < 1e-9 || abs($include - $full) > 1e-9 * abs($full)} {
            lappend wrong $device
        }
    }
    return $wrong
}

# agreement with the full library
test models-1.1 {the include gives the full library's drain currents at tt} -body {
    disagreements tt
} -result {}

test models-1.2 {the include gives the full library's drain currents at ss} -body {
    disagreements ss
} -result {}

test models-1.3 {the bench include serves the three device types and nothing else} -body {
    set include [models::include [spec::corner ss] [list [models_case devices.spice]] [file join $scratch agree models]]
    list [lindex [lines_of $include] 1] [included_files $include]
} -result {{* Devices: sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_hvt} {parameters_fet_ss.spice parameters_res_nom.spice parameters_cap_nom.spice models_global.spice models_fet.spice}}

# failures
test models-2.1 {a device that the section lacks fails with its name} -body {
    models::include [spec::corner tt] [list [models_case inverter.spice] [models_case nokit_device.spice]] $scratch
} -returnCodes error -result "models: the tt section of [models::library] has no model for sky130_fd_pr__nokit_fet"

test models-2.2 {a missing netlist fails with its path} -body {
    models::include [spec::corner tt] [list [models_case inverter.spice] [models_case missing.spice]] $scratch
} -returnCodes error -match glob -result {models: cannot read netlist */tests/cases/models/missing.spice}

test models-2.3 {a section that the library lacks fails} -body {
    models::include {name tt process nokit vdd 1.8 temp 25} [list [models_case inverter.spice]] $scratch
} -returnCodes error -result "models: no section nokit in [models::library]"

test models-2.4 {a garbled line inside a section fails with its number} -body {
    models::include {process broken} [list [models_case fet_call.spice]] $scratch [small_library]
} -returnCodes error -result "models: cannot read [small_library] line 16: .include"

test models-2.5 {without PDK_ROOT the library file is named} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    models::include [spec::corner tt] [list [models_case inverter.spice]] $scratch
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -result {models: PDK_ROOT is not set, so there is no sky130A/libs.tech/combined/sky130.lib.spice}

test models-2.6 {a missing library fails with its path} -body {
    models::include {process tt} [list [models_case inverter.spice]] $scratch [models_case missing.lib.spice]
} -returnCodes error -match glob -result {models: no model library */tests/cases/models/missing.lib.spice}

test models-2.7 {a model of another section's file fails} -body {
    models::include {process tt} [list [models_case inverter.spice]] $scratch [small_library]
} -returnCodes error -result "models: the tt section of [small_library] has no model for sky130_fd_pr__nfet_01v8"

# content
test models-3.1 {parameter files are kept and unneeded model files left out} -body {
    set include [models::include [spec::corner tt] [list [models_case inverter.spice]] $scratch]
    set files [included_files $include]
    list [lmap name {parameters_fet_tt.spice parameters_res_nom.spice parameters_cap_nom.spice models_global.spice
        models_fet.spice} {expr {$name in $files}}] \
        [lmap name {models_bjt.spice models_diodes.spice models_resistors.spice models_capacitors.spice tt.spice
            specialized_cells.spice} {expr {$name in $files}}]
} -result {{1 1 1 1 1} {0 0 0 0 0 0}}

test models-3.2 {the section's parameter lines come first and in order, with absolute include paths} -body {
    set include [models::include [spec::corner tt] [list [models_case inverter.spice]] $scratch]
    set lines [lines_of $include]
    list [lindex $lines 0] [lrange $lines 2 6] [lindex $lines 7] [llength $lines]
} -result [list "* Generated by tcl/models.tcl from section tt of [models::library]; do not edit" \
    {{.param MC_MM_SWITCH=0} {.param MC_PR_SWITCH=0} {.param corner_factor=1} {.param process_mc_factor=1} {.param mismatch_factor=1}} \
    ".include \"[file join [file dirname [models::library]] continuous parameters_fet_tt.spice]\"" 12]

test models-3.3 {the small library's include, whole} -body {
    lines_of [models::include {process tt} [list [models_case fet_call.spice]] $scratch [small_library]]
} -result [list "* Generated by tcl/models.tcl from section tt of [small_library]; do not edit" \
    "* Devices: small_nfet" \
    ".param corner_factor=1" \
    ".option scale=1.0u" \
    ".include \"[models_case small/parameters.spice]\"" \
    ".include \"[models_case small/fets.spice]\"" \
    ".param" \
    "+ mismatch_factor=1"]

test models-3.4 {a model bin of a nested include serves an M line} -body {
    set include [models::include {process tt} [list [models_case mos.spice]] $scratch [small_library]]
    list [lindex [lines_of $include] 1] [included_files $include]
} -result {{* Devices: small_nmos} {parameters.spice fets.spice}}

test models-3.5 {the same devices give the same file, other devices another} -body {
    set first [models::include [spec::corner tt] [list [models_case inverter.spice]] $scratch]
    set same [models::include [spec::corner tt] [list [models_case inverter_upper.spice]] $scratch]
    set other [models::include [spec::corner tt] [list [models_case devices.spice]] $scratch]
    set corner [models::include [spec::corner ss] [list [models_case inverter.spice]] $scratch]
    list [expr {$first eq $same}] [expr {$first ne $other}] [file tail $first] [file tail $corner]
} -result [list 1 1 tt_[format %08x [zlib crc32 {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}]].spice \
    ss_[format %08x [zlib crc32 {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}]].spice]

test models-3.6 {a subcircuit that the netlist defines is not looked up} -body {
    set include [models::include [spec::corner tt] [list [models_case own_subckt.spice]] $scratch]
    lindex [lines_of $include] 1
} -result {* Devices: sky130_fd_pr__nfet_01v8}

test models-3.7 {a current include is kept and one older than its library is written again} -setup {
    set folder [file join $scratch copy]
    file mkdir $folder
    file copy -force [small_library] [models_case small] $folder
    set library [file join $folder small.lib.spice]
    set now [clock seconds]
    file mtime $library [expr {$now - 1000}]
} -body {
    set include [models::include {process tt} [list [models_case fet_call.spice]] $folder $library]
    file mtime $include [expr {$now - 500}]
    models::include {process tt} [list [models_case fet_call.spice]] $folder $library
    set kept [expr {[file mtime $include] == $now - 500}]
    file mtime $include [expr {$now - 2000}]
    models::include {process tt} [list [models_case fet_call.spice]] $folder $library
    list $kept [expr {[file mtime $include] >= $now - 10}] [glob -nocomplain -directory $folder *.tmp]
} -result {1 1 {}}

test models-3.8 {an include of the same devices from another library is written again} -setup {
    set folder [file join $scratch other]
    file mkdir $folder
    file copy -force [small_library] [models_case small] $folder
    set library [file join $folder small.lib.spice]
} -body {
    set first [models::include {process tt} [list [models_case fet_call.spice]] $folder $library]
    set second [models::include {process tt} [list [models_case fet_call.spice]] $folder [small_library]]
    list [expr {$first eq $second}] [lindex [lines_of $second] 0]
} -result [list 1 "* Generated by tcl/models.tcl from section tt of [small_library]; do not edit"]

test models-3.9 {the default folder is build/models} -body {
    file dirname [models::include [spec::corner tt] [list [models_case inverter.spice]]]
} -result [file join $root build models]

test models-3.10 {a fresh index of the kit's tt section takes well under two seconds} -body {
    set models::indexes {}
    set started [clock microseconds]
    models::include [spec::corner tt] [list [models_case devices.spice]] $scratch
    set seconds [expr {([clock microseconds] - $started) / 1e6}]
    puts [format "models.test: fresh include in %.3f s" $seconds]
    expr {$seconds < 2.0}
} -result 1

# special devices of a corner file
proc special_library {} {
    return [models_case special.lib.spice]
}

test models-4.1 {the kit's special nfet takes its own model and mismatch files of the corner, not the corner file} -body {
    lmap name {tt ss} {
        set include [models::include [spec::corner $name] [list [models_case kit_special.spice]] $scratch]
        set files [included_files $include]
        list [lindex [lines_of $include] 1] [lrange $files end-1 end] [expr {"$name.spice" in $files}]
    }
} -result {{{* Devices: sky130_fd_pr__nfet_01v8 sky130_fd_pr__special_nfet_01v8}\
 {sky130_fd_pr__special_nfet_01v8__tt.pm3.spice sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice} 0}\
 {{* Devices: sky130_fd_pr__nfet_01v8 sky130_fd_pr__special_nfet_01v8}\
 {sky130_fd_pr__special_nfet_01v8__ss.pm3.spice sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice} 0}}

test models-4.2 {a special device of the small library takes its two files in the corner file's order} -body {
    included_files [models::include {process tt} [list [models_case special_call.spice]] $scratch [special_library]]
} -result {parameters.spice small_special__tt.pm3.spice small_special__mismatch.corner.spice}

test models-4.3 {a device that the corner file defines elsewhere takes the whole corner file} -body {
    included_files [models::include {process tt} [list [models_case legacy_call.spice]] $scratch [special_library]]
} -result {parameters.spice corner_tt.spice}

test models-4.4 {a special and a legacy device together take the corner file once} -body {
    included_files [models::include {process tt} [list [models_case special_call.spice] [models_case legacy_call.spice]] \
        $scratch [special_library]]
} -result {parameters.spice corner_tt.spice}

test models-4.5 {an include with the right first line and another body is written again} -setup {
    set folder [file join $scratch stale]
    file mkdir $folder
} -body {
    set include [models::include {process tt} [list [models_case special_call.spice]] $folder [special_library]]
    set first [lindex [lines_of $include] 0]
    set channel [open $include w]
    puts $channel "$first\n* Devices: small_special\n.include \"[models_case special/corner_tt.spice]\""
    close $channel
    models::include {process tt} [list [models_case special_call.spice]] $folder [special_library]
    included_files $include
} -result {parameters.spice small_special__tt.pm3.spice small_special__mismatch.corner.spice}

# Leave no globals behind for the test files that follow in this interpreter
foreach name {include files lines folder library now first second same other corner kept started seconds saved models_currents
        name channel} {
    unset -nocomplain $name
}
cleanupTests
