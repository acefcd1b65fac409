# Capacitor arrays with a one-row core
source [file join [file dirname [file normalize [info script]]] magic_setup.tcl]

set arrays {
    capcc_units_1 {capacitors {CA {units 1 nets {TA BA} bottom BA}}}
    capcc_units_2 {capacitors {CA {units 2 nets {TA BA} bottom BA}}}
    capcc_units_3 {capacitors {CA {units 1 nets {TA BA} bottom BA} CB {units 2 nets {TB BB} bottom BB}}}
    capcc_units_5 {capacitors {CA {units 1 nets {TA BA} bottom BA} CB {units 4 nets {TB BB} bottom BB}}}
    capcc_units_7 {capacitors {CA {units 3 nets {TA BA} bottom BA} CB {units 4 nets {TB BB} bottom BB}}}
    capcc_units_11 {capacitors {CA {units 5 nets {TA BA} bottom BA} CB {units 6 nets {TB BB} bottom BB}}}
    capcc_units_13 {capacitors {CA {units 6 nets {TA BA} bottom BA} CB {units 7 nets {TB BB} bottom BB}}}
    capcc_units_7_three {capacitors {CA {units 1 nets {TA BA} bottom BA} CB {units 2 nets {TB BB} bottom BB}
        CC {units 4 nets {TC VSS} bottom VSS}}}
    capcc_units_3_narrow {w 1 l 3 capacitors {CA {units 1 nets {TA BA} bottom BA} CB {units 2 nets {TB BB} bottom BB}}}
}

# Metal3 at the minimum area and just under it, to show that DRC counts met3.6
set shapes {
    metal3_at_area {amret::rect metal3 0 0 0.40 0.60}
    metal3_under_area {amret::rect metal3 0 0 0.40 0.595}
}

# Draw each array in its own cell and count Magic DRC errors
foreach {name parameters} $arrays {
    drc off
    load $name -silent
    if {[catch {
        set checked [amret::capcc_check $parameters]
        puts "core $name [dict get $checked rows] x [dict get $checked columns]"
        amret::capcc_draw $parameters
    } message]} {
        puts "variant $name error $message"
        continue
    }
    lassign [amret::drcErrors] listed counted
    puts "variant $name drc $listed $counted"
}

# Draw each shape and count Magic DRC errors
foreach {name body} $shapes {
    drc off
    load $name -silent
    eval $body
    lassign [amret::drcErrors] listed counted
    puts "variant $name drc $listed $counted"
}
quit -noprompt
