# Generator variants for the drawing test
source [file join [file dirname [file normalize [info script]]] magic_setup.tcl]

set variants {
    tgate_smallest {amret::tgate_draw {wn 0.84 wp 0.84 dummies both ring 0.29 clearance 0.30}}
    tgate_long_b {amret::tgate_draw {wn 2 wp 4 l 0.5 dummies B}}
    tgate_plain_narrow {amret::tgate_draw {wn 0.42 wp 0.42 dummies none}}
    guard_p_box {amret::guard_draw {kind p around {0 0 3 2} width 0.29}}
    guard_n_box {amret::guard_draw {kind n around {0 0 2 5} width 0.5 clearance 0.5}}
    ring_p_device {amret::ringcell_draw p nfet_01v8 0.42 0.15}
    ring_n_device {amret::ringcell_draw n pfet_01v8 5 1}
    capcc_odd {amret::capcc_draw {capacitors {CA {units 5 nets {TA BA} bottom BA} CB {units 4 nets {TB BB} bottom BB}}}}
    capcc_narrow {amret::capcc_draw {w 1 l 3 capacitors {CA {units 4 nets {TA BA} bottom BA} CB {units 4 nets {TB BB} bottom BB}}}}
    capcc_spare {amret::capcc_draw {rows 3 columns 4 capacitors {CA {units 6 nets {TA BA} bottom BA} CB {units 4 nets {TB BB} bottom BB}}}}
    diffusion_too_narrow {amret::rect ndiff 0 0 0.145 0.5}
}

drawVariants $variants
quit -noprompt
