package ifneeded amret 0.1 [list source [file join $dir amret.tcl]]
