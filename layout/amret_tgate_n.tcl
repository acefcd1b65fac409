# Switch without dummies
source [file join [file dirname [info script]] common.tcl]
build amret_tgate_n {amret::tgate_draw {dummies none}}
