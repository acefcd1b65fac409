# Cell declarations for the layout check test

set cells {
    ring_gap {}
    ring_gap_narrow {}
    ring_left_out {}
    ring_beside {}
    ring_left_out_n {}
    ring_wrong_kind {}
    ring_no_well {}
    ring_outside_well {}
    std_and_bare {}
    tgate_one_dummy {dummies {A B}}
    tgate_full_dummy {dummies A}
    tgate_undeclared {dummies A}
    tgate_two_dummies {dummies A}
    tgate_no_main {dummies {A B}}
    tgate_off_side {dummies {A B}}
    tgate_no_port {dummies {A B}}
    tgate_wide_2 {dummies {A B}}
    tgate_narrow_2 {dummies {A B}}
    tgate_wide_half {dummies {A B}}
    tgate_narrow_half {dummies {A B}}
    tgate_unit_clean {dummies {A B} fingers 2}
    tgate_unit_undeclared {dummies {A B}}
    tgate_unit_one {dummies {A B} fingers 2}
    tgate_unit_narrow_first {dummies {A B} fingers 2}
    tgate_unit_narrow_second {dummies {A B} fingers 2}
    tgate_unit_narrow_half {dummies {A B} fingers 2}
    tgate_unit_split {dummies {A B} fingers 2}
    arr_clean {array {rows 4 columns 5}}
    arr_ring_unit_out {array {rows 4 columns 5}}
    arr_corner_out {array {rows 4 columns 5}}
    arr_off_centre {array {rows 4 columns 5}}
    arr_off_grid {array {rows 4 columns 5}}
    arr_size_columns {array {rows 4 columns 6}}
    arr_size_rows {array {rows 3 columns 5}}
    arr_centroid_past_x {array {rows 7 columns 7}}
    arr_centroid_past_y {array {rows 7 columns 7}}
    arr_centroid_inside_x {array {rows 7 columns 7}}
    arr_centroid_inside_y {array {rows 7 columns 7}}
    arr_no_plate {array {rows 4 columns 5}}
    arr_no_units {array {rows 4 columns 5}}
    row_clean {rows 1}
    row_left_out {rows 1}
    row_right_out {rows 1}
    row_tied {rows 1}
    row_narrow {rows 1}
    row_short {rows 2}
    row_two {rows 2}
    row_and_single {rows 1}
    row_turned {rows 1}
    empty_cell {}
    renamed {}
}
