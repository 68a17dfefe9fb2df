# Minimal GDSII writer

namespace eval gds {}

# Encode a GDSII eight-byte real (excess-64, base 16)
proc gds::real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set sign 0
    if {$value < 0} {
        set sign 1
        set value [expr {-$value}]
    }
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * 72057594037927936.0))}]
    return [binary format W [expr {($sign << 63) | ($exponent << 56) | $mantissa}]]
}

# Pack one record
proc gds::record {type datatype {data ""}} {
    set length [expr {4 + [string length $data]}]
    return [binary format Sucu $length $type][binary format cu $datatype]$data
}

proc gds::name {type text} {
    if {[string length $text] % 2} {
        append text \0
    }
    return [record $type 6 [encoding convertto ascii $text]]
}

# Write one structure of rectangles, given as {layer datatype x1 y1 x2 y2} in um
proc gds::write {path structure rects} {
    set stamp [binary format S12 {0 1 1 0 0 0 0 1 1 0 0 0}]
    set out [record 0x00 2 [binary format S 600]]
    append out [record 0x01 2 $stamp]
    append out [name 0x02 $structure]
    append out [record 0x03 5 [real8 0.001][real8 1e-9]]
    append out [record 0x05 2 $stamp]
    append out [name 0x06 $structure]

    foreach rect $rects {
        lassign $rect layer datatype x1 y1 x2 y2
        set points {}
        foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
            lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
        }
        append out [record 0x08 0]
        append out [record 0x0D 2 [binary format S $layer]]
        append out [record 0x0E 2 [binary format S $datatype]]
        append out [record 0x10 3 [binary format I* $points]]
        append out [record 0x11 0]
    }

    append out [record 0x07 0]
    append out [record 0x04 0]

    set channel [open $path wb]
    puts -nonewline $channel $out
    close $channel
}
