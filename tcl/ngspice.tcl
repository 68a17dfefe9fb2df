# Shared ngspice runner

namespace eval ngspice {
    variable queue {}
    variable running {}
    variable failures {}
    variable aborts {}
    variable results {}
    variable problem ""
    variable finished 0
    variable limit 1
    variable folder ""
    variable broken {}
    variable began 0
    variable starts 0
    variable spent {}
    variable usage {}
}

# Count the cores
proc ngspice::cores {} {
    # nproc honours OMP_NUM_THREADS, which prepare sets to 1 for every deck
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count] ||
            ![string is integer -strict $count] || $count < 1} {
        error "ngspice: cannot count the cores"
    }
    return $count
}

# Make a run folder that keeps ngspice on one thread
proc ngspice::prepare {path} {
    global env
    file mkdir $path
    set init [open [file join $path .spiceinit] w]
    puts $init "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $init
    set env(OMP_NUM_THREADS) 1
    return $path
}

# Split netlist text into lines, with continuation lines joined
proc ngspice::lines {text} {
    set lines {}
    foreach line [split [string map {\r {}} $text] \n] {
        if {[regexp {^\s*\+(.*)$} $line -> tail] && [llength $lines]} {
            lset lines end "[lindex $lines end] $tail"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Ports of a subcircuit in a netlist file, without its parameters
proc ngspice::subckt_ports {path cell} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    set header ""
    foreach line [lines $text] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+[string map {. \\.} $cell]\\s+(.*)$" $line -> rest]} {
            set header $rest
            break
        }
    }
    if {$header eq ""} {
        error "$path has no .subckt $cell"
    }
    if {![regexp -nocase "(?n)^\\s*\\.ends" $text]} {
        error "$path has no .ends"
    }
    return [lmap token $header {expr {[string first = $token] >= 0 ? [continue] : $token}}]
}

# Accept a finite decimal number
proc ngspice::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Tell an aborted analysis, which ngspice reports but survives inside a .control loop
proc ngspice::aborted {line} {
    return [regexp -nocase {timestep too small|simulation\(s\) aborted} $line]
}

# Name the measure that an error line reports, or fail on any other error
proc ngspice::failed_measure {deck line} {
    if {![regexp -nocase {^\s*error|failed} $line]} {
        return ""
    }
    if {![regexp -nocase {(?:measure\s+|&|meas\s+tran\s+)([a-z0-9_]+)} $line -> name]} {
        error "$deck: $line"
    }
    return [string tolower $name]
}

# Split a RESULT line into a dict
proc ngspice::parse_line {deck line} {
    if {![regexp {^RESULT(\s|$)} $line]} {
        error "$deck: not a result line: $line"
    }
    set record {}
    foreach token [lrange [regexp -all -inline {\S+} $line] 1 end] {
        if {![regexp {^(\w+)=(.*)$} $token -> key value]} {
            error "$deck: garbled token '$token' in the result line"
        }
        if {[dict exists $record $key]} {
            error "$deck: $key twice in the result line"
        }
        dict set record $key $value
    }
    return $record
}

# Default check: every expected key is a number, and no analysis aborted and no measure failed
proc ngspice::numbers {job record failures} {
    set deck [dict get $job deck]
    foreach name $failures {
        if {[regexp {^aborted: (.*)$} $name -> line]} {
            error "$deck: $line"
        }
        error "$deck: measure $name failed"
    }
    set keys [expr {[dict exists $job keys] ? [dict get $job keys] : [dict keys $record]}]
    foreach key $keys {
        if {![dict exists $record $key]} {
            error "$deck: no $key in the result line"
        }
    }
    dict for {key value} $record {
        if {![is_number $value]} {
            error "$deck: cannot parse $key='$value'"
        }
    }
    return $record
}

# Queue a job, also while a run is going
proc ngspice::add {job} {
    variable queue
    if {![dict exists $job deck]} {
        error "ngspice: a job has no deck"
    }

    # Refuse a job of a failed group without an error, so that a then script
    # that adds work need not ask first
    if {[dict exists $job group] && [group_failed [dict get $job group]]} {
        return
    }
    lappend queue $job
}

# Groups that failed in the last run, each with its first message
proc ngspice::failed {} {
    variable broken
    return $broken
}

# Tell whether a group failed in the last run
proc ngspice::group_failed {group} {
    variable broken
    return [dict exists $broken $group]
}

# Records of a deck that has finished in the run going on
proc ngspice::records {deck} {
    variable results
    if {![dict exists $results $deck]} {
        error "ngspice: $deck has no records"
    }
    return [dict get $results $deck]
}

# Times of the last run
proc ngspice::usage {} {
    variable usage
    return $usage
}

# Run the queued jobs and any they add, LIMIT at a time, in FOLDER
proc ngspice::run {path jobs {count ""}} {
    variable queue
    variable running
    variable failures
    variable aborts
    variable results
    variable problem
    variable finished
    variable limit
    variable folder
    variable broken
    variable began
    variable starts
    variable spent
    variable usage
    set broken {}
    set usage {}
    if {$count eq ""} {
        set count [cores]
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "ngspice: bad job count '$count'"
    }
    if {[catch {exec sh -c "command -v ngspice"}]} {
        error "ngspice: ngspice is not on PATH"
    }
    set limit $count
    set folder [file normalize $path]
    set queue {}
    set running {}
    set failures {}
    set aborts {}
    set results {}
    set problem ""
    set finished 0
    set starts 0
    set spent {}
    set began [clock milliseconds]
    foreach job $jobs {
        add $job
    }

    Start
    if {!$finished} {
        vwait ngspice::finished
    }
    Measure
    if {$problem ne ""} {
        error $problem
    }
    return $results
}

# Sum the deck times of the run
proc ngspice::Measure {} {
    variable began
    variable limit
    variable starts
    variable spent
    variable usage
    set wall [expr {[clock milliseconds] - $began}]
    set busy 0
    set decks {}
    dict for {deck milliseconds} $spent {
        incr busy $milliseconds
        dict set decks $deck [expr {$milliseconds / 1000.0}]
    }
    set usage [dict create wall [expr {$wall / 1000.0}] limit $limit starts $starts \
        busy [expr {$busy / 1000.0}] idle [expr {($limit * $wall - $busy) / 1000.0}] decks $decks]
}

# Tell whether a job belongs to a group
proc ngspice::in_group {job group} {
    return [expr {[dict exists $job group] && [dict get $job group] eq $group}]
}

# Stop the run, or only the group of a job that has one
proc ngspice::Fail {job message} {
    variable running
    variable queue
    variable results
    variable broken
    if {![dict exists $job group]} {
        Stop $message
        return
    }
    set group [dict get $job group]
    if {![dict exists $broken $group]} {
        dict set broken $group "ngspice: $message"
        puts "  group $group dropped: $message"
    }
    dict unset results [dict get $job deck]

    # Kill the group's running decks
    dict for {channel other} $running {
        if {[in_group $other $group]} {
            Kill $channel
        }
    }

    # Drop its queued jobs
    set kept {}
    foreach queued $queue {
        if {![in_group $queued $group]} {
            lappend kept $queued
        }
    }
    set queue $kept
}

# Stop every running deck and keep the first problem
proc ngspice::Stop {message} {
    variable running
    variable problem
    variable finished
    variable queue
    if {$problem eq ""} {
        set problem "ngspice: $message"
    }
    foreach channel [dict keys $running] {
        Kill $channel
    }
    set queue {}
    set finished 1
}

# Kill one running deck and drop its results
proc ngspice::Kill {channel} {
    variable running
    variable results
    set deck [dict get $running $channel deck]
    catch {exec kill {*}[pid $channel]}
    catch {Close $channel}
    dict unset results $deck
}

# Close a deck and its log, waiting for ngspice, and add its time
proc ngspice::Close {channel} {
    variable running
    variable failures
    variable aborts
    variable spent
    set job [dict get $running $channel]

    # Forget the channel's state now, because Tcl gives its name to the next channel it opens
    dict unset running $channel
    dict unset failures $channel
    dict unset aborts $channel
    catch {close [dict get $job log]}
    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message]
    dict incr spent [dict get $job deck] [expr {[clock milliseconds] - [dict get $job began]}]
    if {$failed} {
        error $message
    }
}

# Start queued decks up to the limit
proc ngspice::Start {} {
    variable queue
    variable running
    variable limit
    variable finished
    variable problem
    while {$problem eq "" && [dict size $running] < $limit && [llength $queue]} {
        set job [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {[catch {Launch $job} message]} {
            Fail $job $message
        }
    }
    if {$problem eq "" && ![dict size $running] && ![llength $queue]} {
        set finished 1
    }
}

# Start one deck with its log
proc ngspice::Launch {job} {
    variable running
    variable folder
    variable starts
    set deck [dict get $job deck]
    if {![file isfile [file join $folder $deck]]} {
        error "$deck: no such deck"
    }
    if {[catch {open [file join $folder [file rootname $deck].log] w} log]} {
        error "$deck: cannot write its log: $log"
    }
    puts "  starting $deck"
    set began [clock milliseconds]
    set here [pwd]
    cd $folder
    set failed [catch {open "|ngspice -b [list $deck] 2>@1" r} channel]
    cd $here
    if {$failed} {
        close $log
        error "$deck: cannot start ngspice: $channel"
    }
    incr starts
    dict set job log $log
    dict set job began $began
    fconfigure $channel -blocking 0 -buffering line
    dict set running $channel $job
    fileevent $channel readable [list ngspice::Collect $channel]
}

# Read what one deck prints
proc ngspice::Collect {channel} {
    variable running
    set job [dict get $running $channel]
    if {[catch {Read $channel} message]} {
        Fail $job $message
    }
    Start
}

proc ngspice::Read {channel} {
    variable running
    variable failures
    variable aborts
    variable results
    set job [dict get $running $channel]
    set deck [dict get $job deck]
    while {[gets $channel line] >= 0} {
        puts [dict get $job log] $line

        # An abort goes to the next result's check as a failure named by its line
        if {[aborted $line]} {
            if {![dict exists $aborts $channel]} {
                dict set aborts $channel $line
                dict lappend failures $channel "aborted: [string trim $line]"
            }
            continue
        }
        set name [failed_measure $deck $line]
        if {$name ne ""} {
            dict lappend failures $channel $name
            continue
        }
        if {![string match RESULT* $line]} {
            continue
        }
        dict unset aborts $channel
        set failed [expr {[dict exists $failures $channel] ? [dict get $failures $channel] : {}}]
        dict set failures $channel {}
        set record [parse_line $deck $line]
        set check [expr {[dict exists $job check] ? [dict get $job check] : "ngspice::numbers"}]
        set record [{*}$check $job $record $failed]
        dict lappend results $deck $record
    }
    if {![eof $channel]} {
        return
    }

    # Close the finished deck
    if {[dict exists $aborts $channel]} {
        error "$deck: [dict get $aborts $channel]"
    }
    set late [expr {[dict exists $failures $channel] ? [dict get $failures $channel] : {}}]
    if {[catch {Close $channel} message]} {
        error "$deck: ngspice failed: $message"
    }
    if {[llength $late]} {
        error "$deck: measure [lindex $late 0] failed after the last result"
    }
    set got [expr {[dict exists $results $deck] ? [llength [dict get $results $deck]] : 0}]
    if {[dict exists $job count] && $got != [dict get $job count]} {
        error "$deck: $got of [dict get $job count] results reported"
    }
    puts "  $deck done"
    if {[dict exists $job then]} {
        uplevel #0 [dict get $job then]
    }
}
