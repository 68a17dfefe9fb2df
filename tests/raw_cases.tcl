# Raw file cases for the readers

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl ngspice.tcl]
set cases [file join $root tests cases raw]

if {[llength $argv] < 2} {
    puts stderr "raw_cases: give the output folder and the case groups (chain, strike, noise)"
    exit 2
}
set out [file normalize [lindex $argv 0]]

# Run each deck in a folder of its own, since the decks of a group write the same raw file names
foreach group [lrange $argv 1 end] {
    set source [expr {$group eq "chain" ? $cases : [file join $cases $group]}]
    set target [expr {$group eq "chain" ? $out : [file join $out $group]}]
    set decks [lsort [glob -nocomplain -directory $source *.sp]]
    if {![llength $decks]} {
        puts stderr "raw_cases: no decks in $source"
        exit 2
    }
    foreach path $decks {
        set name [file rootname [file tail $path]]
        set folder [ngspice::prepare [file join $target $name]]
        file copy -force $path $folder
        if {[catch {ngspice::run $folder [list [dict create deck [file tail $path]]] 1} message]} {
            puts stderr "raw_cases: $group/$name: $message"
            exit 1
        }

        # Check the raw files that the reader takes
        set raws [glob -nocomplain -directory $folder -tails *.raw]
        set wanted [expr {$group eq "chain" ? {set_chain_edges.raw set_chain_pulse.raw} : {}}]
        foreach raw $wanted {
            if {$raw ni $raws} {
                puts stderr "raw_cases: $group/$name wrote no $raw"
                exit 1
            }
        }
        if {![llength $raws]} {
            puts stderr "raw_cases: $group/$name wrote no raw file"
            exit 1
        }
        puts "raw_cases: ran $group/$name into $folder, [llength $raws] raw files"
    }
}
