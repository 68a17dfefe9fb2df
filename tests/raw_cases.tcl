# Raw file cases for the chain reader

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl ngspice.tcl]
set cases [file join $root tests cases raw]

if {[llength $argv] != 1} {
    puts stderr "raw_cases: give the output folder"
    exit 2
}
set out [file normalize [lindex $argv 0]]
set decks [lsort [glob -nocomplain -directory $cases *.sp]]
if {![llength $decks]} {
    puts stderr "raw_cases: no decks in $cases"
    exit 2
}

# Run each deck in a folder of its own, since every deck writes the same raw file names
foreach path $decks {
    set name [file rootname [file tail $path]]
    set folder [ngspice::prepare [file join $out $name]]
    file copy -force $path $folder
    if {[catch {ngspice::run $folder [list [dict create deck [file tail $path]]] 1} message]} {
        puts stderr "raw_cases: $name: $message"
        exit 1
    }
    foreach raw {set_chain_edges.raw set_chain_pulse.raw} {
        if {![file isfile [file join $folder $raw]]} {
            puts stderr "raw_cases: $name wrote no $raw"
            exit 1
        }
    }
    puts "raw_cases: ran $name into $folder"
}
