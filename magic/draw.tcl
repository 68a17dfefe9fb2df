# Layout drawing helpers

# Coordinates are given in microns on the 0.005 um grid.
proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    paint $layer
}

# Place a port label over a rectangle
proc pin {name layer index class use x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.1um 0 0 0 c $layer
    select area label
    port make $index
    port class $class
    port use $use
    select clear
}

# Start an empty cell
proc start_cell {name} {
    drc off
    cellname rename (UNNAMED) $name
}

# Finish the cell with its abutment box and LEF properties
proc finish_cell {name width height class {symmetry "X Y"}} {
    # FIXED_BBOX is read in lambda (0.01 um) whatever the file's scale.
    set w [expr {round($width * 100)}]
    set h [expr {round($height * 100)}]
    property FIXED_BBOX "0 0 $w $h"
    property LEFclass $class
    property LEFsite [spec::var site]
    property LEFsymmetry $symmetry
    property generator "magic/draw/$name.tcl"
    set cells [file join $::root cells]
    if {[info exists ::env(ZORA_CELLS)]} {
        set cells $::env(ZORA_CELLS)
    }
    file mkdir [file join $cells $name]
    save [file join $cells $name $name]
}
