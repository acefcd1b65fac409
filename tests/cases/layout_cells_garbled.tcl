# Declaration table with a side that no gate has

set cells {
    arr_clean {array {rows 4 columns 5}}
    tgate_one_dummy {dummies {A C}}
}
