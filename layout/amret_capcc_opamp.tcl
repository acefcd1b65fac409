# Capacitor array of the op-amp
source [file join [file dirname [info script]] common.tcl]
build amret_capcc_opamp {
    amret::capcc_draw {
        rows 6 columns 7 capacitors {
            C1 {units 12 nets {vi1 a} bottom a}
            C2 {units 12 nets {vref c} bottom c}
            Ct {units 6 nets {vi1 t} bottom t}
            Ch {units 6 nets {h vu1} bottom vu1}
            Cf {units 6 nets {vi2 OUT} bottom OUT}
        }
    }
}
