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
    lappend queue $job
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
    foreach job $jobs {
        add $job
    }

    Start
    if {!$finished} {
        vwait ngspice::finished
    }
    if {$problem ne ""} {
        error $problem
    }
    return $results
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
    dict for {channel job} $running {
        catch {exec kill {*}[pid $channel]}
        catch {close [dict get $job log]}
        catch {fconfigure $channel -blocking 1}
        catch {close $channel}
    }
    set running {}
    set queue {}
    set finished 1
}

# Start queued decks up to the limit
proc ngspice::Start {} {
    variable queue
    variable running
    variable limit
    variable folder
    variable finished
    variable problem
    while {$problem eq "" && [dict size $running] < $limit && [llength $queue]} {
        set job [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set deck [dict get $job deck]
        set path [file join $folder $deck]
        if {![file isfile $path]} {
            Stop "$deck: no such deck"
            return
        }
        if {[catch {open [file join $folder [file rootname $deck].log] w} log]} {
            Stop "$deck: cannot write its log: $log"
            return
        }
        dict set job log $log
        puts "  starting $deck"
        set here [pwd]
        cd $folder
        set failed [catch {open "|ngspice -b [list $deck] 2>@1" r} channel]
        cd $here
        if {$failed} {
            close $log
            Stop "$deck: cannot start ngspice: $channel"
            return
        }
        fconfigure $channel -blocking 0 -buffering line
        dict set running $channel $job
        fileevent $channel readable [list ngspice::Collect $channel]
    }
    if {$problem eq "" && ![dict size $running] && ![llength $queue]} {
        set finished 1
    }
}

# Read what one deck prints
proc ngspice::Collect {channel} {
    if {[catch {Read $channel} message]} {
        Stop $message
    }
}

proc ngspice::Read {channel} {
    variable running
    variable failures
    variable aborts
    variable results
    variable problem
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
    close [dict get $job log]
    fconfigure $channel -blocking 1
    dict unset running $channel
    if {[catch {close $channel} message]} {
        error "$deck: ngspice failed: $message"
    }
    if {[dict exists $failures $channel] && [llength [dict get $failures $channel]]} {
        error "$deck: measure [lindex [dict get $failures $channel] 0] failed after the last result"
    }
    set got [expr {[dict exists $results $deck] ? [llength [dict get $results $deck]] : 0}]
    if {[dict exists $job count] && $got != [dict get $job count]} {
        error "$deck: $got of [dict get $job count] results reported"
    }
    puts "  $deck done"
    if {[dict exists $job then]} {
        uplevel #0 [dict get $job then]
    }
    Start
}
