# Raw file cases for the strike and noise readers

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl ngspice.tcl]
set cases [file join $root tests cases raw]

if {[llength $argv] != 1} {
    puts stderr "raw_study_cases: give the output folder"
    exit 2
}
set out [file normalize [lindex $argv 0]]

# Run each deck in a folder of its own, since the decks of a study write the same raw file names
foreach study {strike noise} {
    set decks [lsort [glob -nocomplain -directory [file join $cases $study] *.sp]]
    if {![llength $decks]} {
        puts stderr "raw_study_cases: no decks in [file join $cases $study]"
        exit 2
    }
    foreach path $decks {
        set name [file rootname [file tail $path]]
        set folder [ngspice::prepare [file join $out $study $name]]
        file copy -force $path $folder
        if {[catch {ngspice::run $folder [list [dict create deck [file tail $path]]] 1} message]} {
            puts stderr "raw_study_cases: $study/$name: $message"
            exit 1
        }

        # Check that the deck wrote raw files
        set raws [glob -nocomplain -directory $folder -tails *.raw]
        if {![llength $raws]} {
            puts stderr "raw_study_cases: $study/$name wrote no raw file"
            exit 1
        }
        puts "raw_study_cases: ran $study/$name into $folder, [llength $raws] raw files"
    }
}
