# NMOS bias mirror
source [file join [file dirname [info script]] common.tcl]
build amret_mirror_n {
    set row [amret::mirror_draw {w 2 l 4 reference IBIAS ratios {IBIAS 1 pbias 2}}]
    set tracks [dict get $row tracks]
    amret::trackPin $tracks below IBIAS 1
    amret::trackPin $tracks below pbias 2
    amret::trackPin $tracks below VSS 3
}
