# Capacitor array of the op-amp
source [file join [file dirname [info script]] common.tcl]
build amret_capcc_opamp {
    if {$sizes(array) ne "plain"} {
        error "amret::capcc draws plain cap_mim_m3_1 units only, and the sizes ask for a $sizes(array) array"
    }
    amret::capcc_draw [list w $sizes(unit_w) l $sizes(unit_l) capacitors [list \
        C1 [list units $sizes(c1_units) nets {vi1 a} bottom a] \
        C2 [list units $sizes(c2_units) nets {vref c} bottom c] \
        Ct [list units $sizes(ct_units) nets {vi1 t} bottom t] \
        Ch [list units $sizes(ch_units) nets {h vu1} bottom vu1] \
        Cf [list units $sizes(cf_units) nets {vi2 OUT} bottom OUT]]]
}
