# Input device of A2
source [file join [file dirname [info script]] common.tcl]
build amret_row_a2 {
    set row [amret::row_draw {w 6 l 2 units {A A A} gates {A vi2} drains {A out}}]
    set tracks [dict get $row tracks]
    amret::trackPin $tracks above vi2 1
    amret::trackPin $tracks below out 2
    amret::trackPin $tracks below VSS 3
}
