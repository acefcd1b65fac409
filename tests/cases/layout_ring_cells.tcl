# Cell declarations for the dummy ring cases of the layout check test

set cells {
    arr_ring_top_signal {array {rows 4 columns 5}}
    arr_ring_bottom_signal {array {rows 4 columns 5}}
    arr_ring_other_net {array {rows 4 columns 5}}
    arr_ring_signal_net {array {rows 4 columns 5}}
    capcc_clean {array {rows 4 columns 6}}
    capcc_ring_working {array {rows 4 columns 6}}
    kit_mim_array {array {rows 3 columns 3}}
}
