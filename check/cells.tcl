# Cell declarations for the layout check

# A transmission gate lists the sides (ports A and B) that carry dummies,
# and the fingers of its main devices where there are more than one.
# A capacitor array gives its size in units, dummy ring included.
set cells {
    amret_tgate_s {dummies {A B}}
    amret_tgate_a {dummies A}
    amret_tgate_n {dummies {}}
    amret_tgate_u {dummies {A B} fingers 2}
    amret_guard_p {}
    amret_guard_n {}
    amret_capcc_opamp {array {rows 8 columns 9}}
    amret_capcc_pair {array {rows 4 columns 6}}
    amret_pair_a1 {rows 1}
    amret_mirror_n {rows 1}
    amret_mirror_p {rows 1}
    amret_row_a2 {rows 1}
    amret_gain_core {rows 4}
    amret_clockgen {rows 1}
}
