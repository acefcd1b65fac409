# PMOS mirror of the stage loads
source [file join [file dirname [info script]] common.tcl]
build amret_mirror_p {
    set half {out out out vu1 vref vref vu1}
    set pattern [concat $half pbias [lreverse $half]]
    set row [amret::mirror_draw [dict create type pfet_01v8 w 2 l 3 reference pbias \
        ratios {pbias 1 vu1 4 vref 4 out 6} pattern $pattern]]
    set tracks [dict get $row tracks]
    set index 0
    foreach net {pbias vu1 vref out} {
        amret::trackPin $tracks below $net [incr index]
    }
    amret::trackPin $tracks below VDD [incr index]
}
