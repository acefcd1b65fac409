# Substrate ring around an nfet
source [file join [file dirname [info script]] common.tcl]
build amret_guard_p {amret::ringcell_draw p nfet_01v8 2 0.5}
