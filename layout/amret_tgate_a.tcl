# Switch with dummies on side A
source [file join [file dirname [info script]] common.tcl]
build amret_tgate_a {amret::tgate_draw {dummies A}}
