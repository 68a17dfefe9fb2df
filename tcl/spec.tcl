# Library spec reader

namespace eval spec {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable data {}
    variable source ""

    # parser state
    variable file ""
    variable lines {}
    variable index 0
    variable rest ""
}

# Parse a TOML file into a dict
proc spec::read {path} {
    variable file $path
    variable lines
    variable index
    variable rest

    # load the text
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "spec: cannot read $path"
    }
    fconfigure $channel -encoding utf-8
    set failed [catch {::read $channel} text]
    close $channel
    if {$failed} {
        error "spec: cannot read $path"
    }
    set lines [split [string map {\r\n \n} $text] \n]

    # walk the lines
    set result {}
    set scope {}
    set entries {}
    set arrays {}
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]

        # skip blanks and comments
        if {[regexp {^\s*(#.*)?$} $line]} {
            continue
        }

        # open an array entry
        if {[regexp {^\s*\[\[\s*([A-Za-z0-9_-]+)\s*\]\]\s*(#.*)?$} $line -> name]} {
            set result [Close $result $scope $entries]
            if {[dict exists $result $name] && $name ni $arrays} {
                Fail "duplicate key $name"
            }
            lappend arrays $name
            set scope [list array $name]
            set entries {}
            continue
        }

        # open a table
        if {[regexp {^\s*\[\s*([A-Za-z0-9_-]+)\s*\]\s*(#.*)?$} $line -> name]} {
            set result [Close $result $scope $entries]
            if {[dict exists $result $name]} {
                Fail "duplicate key $name"
            }
            set scope [list table $name]
            set entries {}
            continue
        }

        # take a key and its value
        if {![regexp {^\s*([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key rest]} {
            Fail
        }
        if {[dict exists $entries $key]} {
            Fail "duplicate key $key"
        }
        set value [Value]
        Skip
        if {$rest ne ""} {
            Fail
        }
        dict set entries $key $value
    }
    return [Close $result $scope $entries]
}

# Store the entries of the finished scope
proc spec::Close {result scope entries} {
    lassign $scope kind name
    switch -- $kind {
        table {dict set result $name $entries}
        array {dict lappend result $name $entries}
        default {set result $entries}
    }
    return $result
}

# Stop on the current line, or on line NUMBER counted from zero
proc spec::Fail {{reason "cannot parse"} {number ""}} {
    variable file
    variable lines
    variable index
    if {$number eq ""} {
        set number $index
    }
    error "$file:[expr {$number + 1}]: $reason: [string trim [lindex $lines $number]]"
}

# Drop spaces and a trailing comment
proc spec::Skip {} {
    variable rest
    set rest [string trimleft $rest " \t"]
    if {[string index $rest 0] eq "#"} {
        set rest ""
    }
}

# Skip spaces, comments and line ends inside the array opened on line START
proc spec::Gap {start} {
    variable lines
    variable index
    variable rest
    Skip
    while {$rest eq ""} {
        incr index
        if {$index >= [llength $lines]} {
            Fail "unterminated array" $start
        }
        set rest [lindex $lines $index]
        Skip
    }
}

# Parse one value off the line
proc spec::Value {} {
    variable rest
    set first [string index $rest 0]
    if {$first eq "\""} {
        return [String]
    }
    if {$first eq "\["} {
        return [List]
    }
    return [Scalar]
}

# Parse a basic string
proc spec::String {} {
    variable rest
    if {![regexp {^"((?:[^"\\]|\\.)*)"} $rest match body]} {
        Fail "unterminated string"
    }
    if {![regexp {^(?:[^\\]|\\["\\nt])*$} $body]} {
        Fail "bad escape"
    }
    set rest [string range $rest [string length $match] end]
    return [string map {\\\" \" \\\\ \\ \\n \n \\t \t} $body]
}

# Parse an array, across lines if it spans them
proc spec::List {} {
    variable index
    variable rest
    set start $index
    set rest [string range $rest 1 end]
    set items {}
    while {1} {
        Gap $start
        if {[string index $rest 0] eq "\]"} {
            break
        }
        lappend items [Value]

        # expect a comma or the closing bracket
        Gap $start
        set next [string index $rest 0]
        if {$next eq "\]"} {
            break
        }
        if {$next ne ","} {
            Fail
        }
        set rest [string range $rest 1 end]
    }
    set rest [string range $rest 1 end]
    return $items
}

# Parse a boolean, an integer or a float
proc spec::Scalar {} {
    variable rest
    if {![regexp {^[^\s,\]#]+} $rest word]} {
        Fail
    }
    set rest [string range $rest [string length $word] end]
    switch -- $word {
        true {return 1}
        false {return 0}
    }
    if {![regexp {^[+-]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][+-]?[0-9]+)?$} $word]} {
        Fail
    }
    return [string trimleft $word +]
}

# Read and keep the project spec, or the one at PATH
proc spec::load {{path ""}} {
    variable root
    variable data
    variable source
    if {$path eq ""} {
        set path [file join $root signoff zora.limits.toml]
    }
    set path [file normalize $path]
    if {$path ne $source} {
        set data [read $path]
        set source $path
    }
    return $data
}

# Look up a key path in the kept spec
proc spec::get {key args} {
    variable data
    variable source
    if {$source eq ""} {
        load
    }
    set keys [linsert $args 0 $key]
    if {![dict exists $data {*}$keys]} {
        error "spec: missing key [join $keys .] in $source"
    }
    return [dict get $data {*}$keys]
}

# Look up a key of the vars table
proc spec::var {name} {
    return [get vars $name]
}

# List the corner dicts
proc spec::corners {} {
    return [get corner]
}

# Find one corner by name
proc spec::corner {name} {
    variable source
    foreach corner [corners] {
        if {[dict exists $corner name] && [dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "spec: no corner $name in $source"
}
