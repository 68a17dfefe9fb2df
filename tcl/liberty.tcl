# Liberty reader

namespace eval liberty_reader {
    variable tokens {}
    variable position 0
    variable file ""
}

# Read a Liberty file into a group: {type arguments items}
proc liberty_reader::read {path} {
    variable file $path
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "liberty: cannot read $path"
    }
    set text [::read $channel]
    close $channel
    return [parse $text $path]
}

# Parse Liberty text from PATH; an item is {attribute NAME VALUE}, {complex NAME ARGUMENTS LINE} or {group TYPE ARGUMENTS ITEMS}
proc liberty_reader::parse {text {path ""}} {
    variable tokens
    variable position
    variable file $path
    set tokens [Tokens $text]
    set position 0
    set item [Item]
    if {[lindex $item 0] ne "group"} {
        Fail "the file does not start with a group"
    }
    if {$position < [llength $tokens]} {
        Fail "text after the library group"
    }
    return [lrange $item 1 end]
}

# Split the text into words, strings and marks
proc liberty_reader::Tokens {text} {
    set text [string map [list "\\\r\n" "\n" "\\\n" "\n" "\r" ""] $text]
    set result {}
    set length [string length $text]
    set index 0
    set line 1
    while {$index < $length} {
        set char [string index $text $index]
        if {$char eq "\n"} {
            incr line
            incr index
            continue
        }
        if {[string is space $char]} {
            incr index
            continue
        }
        if {[string range $text $index [expr {$index + 1}]] eq "/*"} {
            set end [string first "*/" $text [expr {$index + 2}]]
            if {$end < 0} {
                Fail "unterminated comment" $line
            }
            incr line [regexp -all {\n} [string range $text $index $end]]
            set index [expr {$end + 2}]
            continue
        }
        if {$char eq "\""} {
            set end [string first "\"" $text [expr {$index + 1}]]
            if {$end < 0} {
                Fail "unterminated string" $line
            }
            set body [string range $text [expr {$index + 1}] [expr {$end - 1}]]
            lappend result [list string $body $line]
            incr line [regexp -all {\n} $body]
            set index [expr {$end + 1}]
            continue
        }
        if {$char in {( ) \{ \} : ; ,}} {
            lappend result [list mark $char $line]
            incr index
            continue
        }
        if {![regexp -start $index {\A[A-Za-z0-9_.+\-!&|^*'\[\]]+} $text word]} {
            Fail "unexpected character '$char'" $line
        }
        lappend result [list word $word $line]
        incr index [string length $word]
    }
    return $result
}

proc liberty_reader::Fail {reason {line ""}} {
    variable tokens
    variable position
    variable file
    if {$line eq ""} {
        set token [lindex $tokens [expr {min($position, [llength $tokens] - 1)}]]
        set line [lindex $token 2]
    }
    set where [expr {$file eq "" ? "line $line" : "$file:$line"}]
    error "liberty: $where: $reason"
}

proc liberty_reader::Next {} {
    variable tokens
    variable position
    if {$position >= [llength $tokens]} {
        Fail "unexpected end of file"
    }
    set token [lindex $tokens $position]
    incr position
    return $token
}

proc liberty_reader::Expect {mark} {
    set token [Next]
    if {[lindex $token 0] ne "mark" || [lindex $token 1] ne $mark} {
        Fail "expected '$mark', found '[lindex $token 1]'" [lindex $token 2]
    }
}

proc liberty_reader::Peek {} {
    variable tokens
    variable position
    return [lindex $tokens $position]
}

# Parse one statement
proc liberty_reader::Item {} {
    set token [Next]
    if {[lindex $token 0] ne "word"} {
        Fail "expected a name, found '[lindex $token 1]'" [lindex $token 2]
    }
    set name [lindex $token 1]
    set next [Next]
    switch -- [lindex $next 1] {
        : {
            set value [Next]
            if {[lindex $value 0] eq "mark"} {
                Fail "attribute $name has no value" [lindex $value 2]
            }
            Expect ";"
            return [list attribute $name [lindex $value 1]]
        }
        ( {
            set arguments {}
            while {1} {
                set token [Next]
                if {[lindex $token 1] eq ")" && [lindex $token 0] eq "mark"} {
                    break
                }
                if {[lindex $token 0] eq "mark" && [lindex $token 1] ne ","} {
                    Fail "unexpected '[lindex $token 1]' in the arguments of $name" [lindex $token 2]
                }
                if {[lindex $token 0] ne "mark"} {
                    lappend arguments [lindex $token 1]
                }
            }
            set after [Peek]
            if {[lindex $after 0] eq "mark" && [lindex $after 1] eq "\{"} {
                Next
                set items {}
                while {1} {
                    set after [Peek]
                    if {$after eq ""} {
                        Fail "group $name is not closed"
                    }
                    if {[lindex $after 0] eq "mark" && [lindex $after 1] eq "\}"} {
                        Next
                        break
                    }
                    lappend items [Item]
                }
                return [list group $name $arguments $items]
            }
            Expect ";"
            return [list complex $name $arguments [lindex $token 2]]
        }
        default {
            Fail "expected ':' or '(' after $name" [lindex $next 2]
        }
    }
}

# Groups of TYPE inside GROUP, optionally with the first argument NAME
proc liberty_reader::groups {group type {name ""}} {
    set result {}
    foreach item [lindex $group 2] {
        if {[lindex $item 0] eq "group" && [lindex $item 1] eq $type &&
                ($name eq "" || [lindex $item 2 0] eq $name)} {
            lappend result [lrange $item 1 end]
        }
    }
    return $result
}

# The one group of TYPE and NAME inside GROUP
proc liberty_reader::group {group type {name ""}} {
    set found [groups $group $type $name]
    if {[llength $found] != 1} {
        error "liberty: [llength $found] groups $type $name in [lindex $group 0] [lindex $group 1]"
    }
    return [lindex $found 0]
}

# A simple attribute of GROUP, or DEFAULT, or an error
proc liberty_reader::attribute {group name args} {
    foreach item [lindex $group 2] {
        if {[lindex $item 0] eq "attribute" && [lindex $item 1] eq $name} {
            return [lindex $item 2]
        }
    }
    if {[llength $args]} {
        return [lindex $args 0]
    }
    error "liberty: no $name in [lindex $group 0] [lindex $group 1]"
}

# Arguments of a complex attribute of GROUP
proc liberty_reader::complex {group name} {
    return [lindex [Complex $group $name] 2]
}

proc liberty_reader::Complex {group name} {
    foreach item [lindex $group 2] {
        if {[lindex $item 0] eq "complex" && [lindex $item 1] eq $name} {
            return $item
        }
    }
    error "liberty: no $name in [lindex $group 0] [lindex $group 1]"
}

# Name the place of a complex attribute
proc liberty_reader::Where {item} {
    variable file
    set line [lindex $item 3]
    return [expr {$file eq "" ? "line $line" : "$file:$line"}]
}

# A table group as {index_1 index_2 rows} of numbers
proc liberty_reader::table {group} {
    set result {}
    foreach name {index_1 index_2} {
        set item [Complex $group $name]
        lappend result [Numbers [lindex $item 2 0] "$name of [lindex $group 0]" [Where $item]]
    }
    set rows {}
    set values [Complex $group values]
    set where [Where $values]
    foreach text [lindex $values 2] {
        set row [Numbers $text "values of [lindex $group 0]" $where]
        if {[llength $row] != [llength [lindex $result 1]]} {
            error "liberty: $where: a row of [lindex $group 0] has [llength $row] values for [llength [lindex $result 1]] index_2 points"
        }
        lappend rows $row
    }
    if {[llength $rows] != [llength [lindex $result 0]]} {
        error "liberty: $where: [lindex $group 0] has [llength $rows] rows for [llength [lindex $result 0]] index_1 points"
    }
    lappend result $rows
    return $result
}

proc liberty_reader::Numbers {text what where} {
    set values {}
    foreach word [split $text ,] {
        set word [string trim $word]
        if {![string is double -strict $word]} {
            error "liberty: $where: cannot read '$word' in $what"
        }
        lappend values $word
    }
    return $values
}

# Parse the group of one cell out of the TEXT of a Liberty file, which may be large; errors name the file, not the cell
proc liberty_reader::cell_group {text cell {path ""}} {
    set pattern [string map [list NAME [string map {. \\.} $cell]] {(?:^|\s)cell\s*\(\s*"?NAME"?\s*\)\s*\{}]
    if {![regexp -indices $pattern $text match]} {
        error "no cell group in $path"
    }
    set open [lindex $match 1]
    set depth 0
    set length [string length $text]
    for {set index $open} {$index < $length} {incr index} {
        switch -- [string index $text $index] {
            "\{" {incr depth}
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    break
                }
            }
        }
    }
    if {$depth != 0} {
        error "cell group not closed in $path"
    }
    set body [string range $text [lindex $match 0] $index]
    set library [parse "library (part) \{\n$body\n\}" $path]
    return [group $library cell $cell]
}
