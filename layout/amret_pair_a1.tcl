# Input pair of A1 and A3
source [file join [file dirname [info script]] common.tcl]
build amret_pair_a1 {
    set row [amret::pair_draw [list w $sizes(pair_w) l $sizes(pair_l) pattern ABBA]]
    set tracks [dict get $row tracks]
    amret::trackPin $tracks above GA 1
    amret::trackPin $tracks above GB 2
    amret::trackPin $tracks below DA 3
    amret::trackPin $tracks below DB 4
    amret::trackPin $tracks below VSS 5
}
