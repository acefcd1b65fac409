# Two matched capacitors of four units
source [file join [file dirname [info script]] common.tcl]
build amret_capcc_pair {
    amret::capcc_draw {
        rows 2 columns 4 capacitors {
            CA {units 4 nets {TA BA} bottom BA}
            CB {units 4 nets {TB BB} bottom BB}
        }
    }
}
