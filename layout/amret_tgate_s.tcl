# Switch with dummies on both sides
source [file join [file dirname [info script]] common.tcl]
build amret_tgate_s {amret::tgate_draw {dummies both}}
