# Well ring around a pfet
source [file join [file dirname [info script]] common.tcl]
build amret_guard_n {amret::ringcell_draw n pfet_01v8 2 0.5}
