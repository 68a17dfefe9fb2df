# Kit files and extracted kit cells

namespace eval kit {}

# Kit file under PDK_ROOT
proc kit::path {parts} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) {*}$parts]
}

# Extract kit cells with signoff in ROOT, COUNT at once, and move their netlists into FOLDER
proc kit::extract {root cells folder count} {
    set made [file join $root build extracted]
    file mkdir $folder
    set here [pwd]
    cd $root
    set failed [catch {exec sh -c "printf '%s\\n' [join $cells] | xargs -P $count -I CELL signoff extract signoff/zora.toml CELL" 2>@1} message]
    cd $here

    # Move whatever was written, also after a failure, so no kit netlist stays among the zr ones
    foreach cell $cells {
        foreach path [glob -nocomplain -directory $made $cell.*] {
            file rename -force $path [file join $folder [file tail $path]]
        }
    }
    if {$failed} {
        error "signoff extract failed: $message"
    }
    foreach cell $cells {
        if {![file isfile [file join $folder $cell.spice]]} {
            error "signoff extract wrote no build/extracted/$cell.spice for $cell"
        }
    }
}
