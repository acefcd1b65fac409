# Layout build helpers

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require amret

# Read the sizes that the sizing script chose
source [file join $root sizing sizes.tcl]

proc start {name} {
    global root
    file mkdir [file join $root build mag] [file join $root build gds]
    drc off
    cd [file join $root build mag]

    # Start from an empty cell, because load would read the last build
    file delete -force $name.mag
    load $name -silent
    units internal
    snap internal
    puts "drawing $name"
}

# Check the drawn cell in Magic, then write it out
#
# Exit non-zero on any error, so that make stops on a bad layout.
proc finish {name} {
    global root
    lassign [amret::drcErrors] count total
    if {$count != 0 || $total != 0} {
        error "Magic DRC errors, $count listed and $total counted"
    }
    save $name
    gds write [file join $root build gds $name.gds]
    puts "$name: written, Magic DRC clean"
}

proc build {name body} {
    if {[catch {
        start $name
        uplevel #0 $body
        finish $name
    } message]} {
        puts "$name: $message"
        puts $::errorInfo
        exit 1
    }
    quit -noprompt
}
