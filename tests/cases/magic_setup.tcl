# Generator set-up for the Magic test scripts
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require amret
units internal
snap internal

# Draw each variant in its own cell and count Magic DRC errors
proc drawVariants {variants} {
    foreach {name body} $variants {
        drc off
        load $name -silent
        if {[catch {uplevel #0 $body} message]} {
            puts "variant $name error $message"
            continue
        }
        lassign [amret::drcErrors] listed counted
        puts "variant $name drc $listed $counted"
    }
}
