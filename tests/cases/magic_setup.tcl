# Generator set-up for the Magic test scripts
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require amret
units internal
snap internal
