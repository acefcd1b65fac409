# Switch with dummies on both sides and unit fingers
source [file join [file dirname [info script]] common.tcl]
build amret_tgate_u {amret::tgate_draw {dummies both fingers 2}}
