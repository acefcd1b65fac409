# Standard-cell rows and MOS capacitor rows for the drawing test
source [file join [file dirname [file normalize [info script]]] magic_setup.tcl]

set kit sky130_fd_sc_hd__
set variants [list \
    cellrow_chain [list amret::cellrow_draw [list reach {a 8.0} cells [list \
        [list i1 ${kit}inv_1 {A a Y b}] \
        [list i2 ${kit}inv_1 {A b Y c}] \
        [list i3 ${kit}inv_1 {A c Y d}] \
        [list n1 ${kit}nand2_1 {A d B a Y e}]]]] \
    cellrow_nor3 [list amret::cellrow_draw [list cells [list \
        [list g1 ${kit}nor3_1 {A a B b C c Y d}]]]] \
    moscap_row {amret::moscap_draw {units {x1 2 x2 3}}} \
    moscap_pfet {amret::moscap_draw {type pfet_01v8 w 1 l 1 units {C 1}}}]

drawVariants $variants
quit -noprompt
