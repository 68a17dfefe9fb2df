# Spec reader tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spec.tcl]
set real [file join $root signoff zora.limits.toml]

proc case {name} {
    return [file join $::root tests cases spec $name.toml]
}

proc value {name key} {
    return [dict get [spec::read [case $name]] $key]
}

# project spec
test spec-1.1 {project spec reads} -body {
    set data [spec::read $real]
    list [dict keys $data] [dict get $data kind] [dict get $data kit]
} -result {{kind kit corner vars spec} cells sky130}

test spec-1.2 {default load is the project spec} -body {
    dict get [spec::load] kit
} -result sky130

test spec-1.3 {cell height} -body {
    spec::var height_um
} -result 5.44

test spec-1.4 {track count} -body {
    spec::var tracks
} -result 16

test spec-1.5 {two corners with their supplies} -body {
    set supplies {}
    foreach corner [spec::corners] {
        lappend supplies [dict get $corner name] [dict get $corner vdd]
    }
    set supplies
} -result {tt 1.8 ss 1.6}

test spec-1.6 {one corner by name} -body {
    spec::corner ss
} -result {name ss process ss vdd 1.6 temp 100}

test spec-1.7 {three spec rows} -body {
    llength [spec::get spec]
} -result 3

test spec-1.8 {spec row fields} -body {
    set row [lindex [spec::get spec] 2]
    list [dict get $row name] [dict get $row max] [dict get $row stretch]
} -result {chain_mismatch_goal 10 1}

test spec-1.9 {fifteen strike charges} -body {
    set charges [spec::var strike_charges_fc]
    list [llength $charges] [lindex $charges 0] [lindex $charges end]
} -result {15 10 150}

test spec-1.10 {sixteen aperture cells over several lines} -body {
    set cells [spec::var aperture_cells]
    list [llength $cells] [lindex $cells end]
} -result {16 sky130_fd_sc_hd__dfbbp_1}

test spec-1.11 {key path into a table} -body {
    spec::get vars pin_layer
} -result li1

# values
test spec-2.1 {escaped quote} -body {
    value values quote
} -result {say "hi"}

test spec-2.2 {other escapes} -body {
    list [value values backslash] [value values newline] [value values tab]
} -result [list "a\\b" "a\nb" "a\tb"]

test spec-2.3 {hash inside a string is kept} -body {
    list [value values hash] [value values empty]
} -result {{a # b} {}}

test spec-2.4 {booleans read as 1 and 0} -body {
    list [value values yes] [value values no] [value values flags]
} -result {1 0 {1 0 1}}

test spec-2.5 {integers} -body {
    list [value values count] [value values negative] \
        [value values signed] [value values zero]
} -result {16 -3 7 0}

test spec-2.6 {floats} -body {
    list [value values ratio] [value values small] [value values large]
} -result {0.46 1e-3 -2.5E+2}

test spec-2.7 {arrays on one line and over several} -body {
    set data [spec::read [case arrays]]
    list [dict get $data empty] [dict get $data line] [dict get $data spread]
} -result {{} {1 2 3} {a b c}}

test spec-2.8 {nested and mixed arrays} -body {
    set data [spec::read [case arrays]]
    list [dict get $data nested] [dict get $data mixed]
} -result {{{1 2} {3 {4 5}} {}} {0.2 x 1}}

test spec-2.9 {tables and arrays of tables} -body {
    spec::read [case tables]
} -result {kind cells corner {{name tt} {name ss}} limits {max 5} empty {{}}}

test spec-2.10 {file of comments only} -body {
    spec::read [case blank]
} -result {}

# rejected input
test spec-3.1 {garbled line names its line} -body {
    spec::read [case garbled]
} -returnCodes error -result "[case garbled]:5: cannot parse: height_um == 5.44"

test spec-3.2 {unterminated multi-line array} -body {
    spec::read [case unterminated_array]
} -returnCodes error \
    -result "[case unterminated_array]:4: unterminated array: strike_charges_fc = \["

test spec-3.3 {array cut short by the next key} -body {
    spec::read [case broken_array]
} -returnCodes error \
    -result "[case broken_array]:6: cannot parse: strike_tau_rise_ps = 5"

test spec-3.4 {duplicate key} -body {
    spec::read [case duplicate_key]
} -returnCodes error -result "[case duplicate_key]:6: duplicate key tracks: tracks = 12"

test spec-3.5 {duplicate table} -body {
    spec::read [case duplicate_table]
} -returnCodes error -result "[case duplicate_table]:6: duplicate key vars: \[vars\]"

test spec-3.6 {inline table} -body {
    spec::read [case inline_table]
} -returnCodes error \
    -result "[case inline_table]:3: cannot parse: corner = { name = \"tt\", vdd = 1.8 }"

test spec-3.7 {number with two points} -body {
    spec::read [case bad_number]
} -returnCodes error -result "[case bad_number]:4: cannot parse: grid_um = 1.2.3"

test spec-3.8 {literal string} -body {
    spec::read [case literal_string]
} -returnCodes error -result "[case literal_string]:3: cannot parse: kit = 'sky130'"

test spec-3.9 {dotted key} -body {
    spec::read [case dotted_key]
} -returnCodes error -result "[case dotted_key]:3: cannot parse: vars.tracks = 16"

test spec-3.10 {date} -body {
    spec::read [case date]
} -returnCodes error -result "[case date]:3: cannot parse: released = 2024-05-27"

test spec-3.11 {unterminated string} -body {
    spec::read [case unterminated_string]
} -returnCodes error \
    -result "[case unterminated_string]:3: unterminated string: kit = \"sky130"

test spec-3.12 {unsupported escape} -body {
    spec::read [case bad_escape]
} -returnCodes error -result "[case bad_escape]:3: bad escape: pin_layer = \"li\\q1\""

test spec-3.13 {text after a value} -body {
    spec::read [case trailing]
} -returnCodes error -result "[case trailing]:3: cannot parse: tracks = 16 tracks"

test spec-3.14 {missing file} -body {
    spec::read [case absent]
} -returnCodes error -result "spec: cannot read [case absent]"

# lookups
test spec-4.1 {missing var} -body {
    spec::load
    spec::var track_count
} -returnCodes error -result "spec: missing key vars.track_count in $real"

test spec-4.2 {missing key path} -body {
    spec::get vars tracks pitch
} -returnCodes error -result "spec: missing key vars.tracks.pitch in $real"

test spec-4.3 {missing corner} -body {
    spec::corner ff
} -returnCodes error -result "spec: no corner ff in $real"

test spec-4.4 {load another spec} -body {
    spec::load [case other]
    list [spec::get kit] [spec::var tracks]
} -cleanup {
    spec::load
} -result {nokit 9}

test spec-4.5 {failed load keeps the kept spec} -body {
    catch {spec::load [case absent]}
    spec::get kit
} -result sky130

cleanupTests
