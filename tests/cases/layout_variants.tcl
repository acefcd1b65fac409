# Layout variants for the layout check test
source [file join [file dirname [file normalize [info script]]] magic_setup.tcl]

proc cut {layers x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    erase $layers
}

proc fill {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Find the box of one layer in one column of a gate of 0.15 um length
#
# Boxes are in internal units of 0.005 um.  The main island runs from
# x = 0 to 0.73 um, side A holds the islands left of it and side B those
# right of it.
proc island {layer side} {
    set x [dict get {A {-100000 -1} main {0 146} B {147 100000}} $side]
    box values [lindex $x 0] -100000 [lindex $x 1] 100000
    select clear
    select area $layer
    set result [select bbox]
    select clear
    if {[llength $result] != 4 || [lindex $result 2] <= [lindex $result 0]} {
        error "no $layer on side $side"
    }
    return $result
}

# Widen the side's nfet dummy by pulling its lower edge down
#
# The gate poly is carried down with it, to keep its 0.13 um overhang.
proc widenNfet {side by} {
    lassign [island ndiff $side] x1 y1 x2 y2
    box values $x1 $y1 $x2 $y2
    select area nmos
    lassign [select bbox] g1 - g2 -
    select clear
    set step [expr {round($by / 0.005)}]
    fill ndiff $x1 [expr {$y1 - $step}] $x2 $y1
    fill poly $g1 [expr {$y1 - $step - 26}] $g2 $y1
}

# Narrow the side's nfet dummy by cutting its lower edge
proc narrowNfet {side by} {
    lassign [island ndiff $side] x1 y1 x2 y2
    cut ndiff $x1 $y1 $x2 [expr {$y1 + round($by / 0.005)}]
}

# Narrow one main finger of a two-finger gate by cutting its lower edge
#
# The main island runs from x = 0 to 1.15 um, and its middle contact from
# 0.49 to 0.66 um, so each finger's cut stops at that contact.
proc narrowFinger {index by} {
    lassign [island ndiff main] - y1 - -
    set x [lindex {{0 98} {132 230}} $index]
    cut ndiff [lindex $x 0] $y1 [lindex $x 1] [expr {$y1 + round($by / 0.005)}]
}

# Draw a MIM array of 10 um units at a 12 um pitch
#
# Labels name the plates instead of wiring, and every position that the
# assignment leaves out holds a dummy with both plates on VSS.
proc mimArray {rows columns assignment {leftOut {}} {moved {}}} {
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {"$row,$column" in $leftOut} continue
            set x [expr {$column * 12.0}]
            set y [expr {$row * 12.0}]
            if {[dict exists $moved $row,$column]} {
                lassign [dict get $moved $row,$column] dx dy
                set x [expr {$x + $dx}]
                set y [expr {$y + $dy}]
            }
            set nets {VSS VSS}
            if {[dict exists $assignment $row,$column]} {
                set nets [dict get $assignment $row,$column]
            }
            amret::rect metal3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 10.14}] [expr {$y + 10.14}]
            amret::rect mimcap $x $y [expr {$x + 10}] [expr {$y + 10}]
            box values [amret::um [expr {$x + 5}]] [amret::um [expr {$y + 5}]] \
                [amret::um [expr {$x + 5}]] [amret::um [expr {$y + 5}]]
            label [lindex $nets 0] c mimcap
            box values [amret::um [expr {$x - 0.07}]] [amret::um [expr {$y + 5}]] \
                [amret::um [expr {$x - 0.07}]] [amret::um [expr {$y + 5}]]
            label [lindex $nets 1] c metal3
        }
    }
}

# Assign capacitors to positions, each as a list of row,column
proc assign {args} {
    set result {}
    foreach {nets positions} $args {
        foreach position $positions {
            dict set result $position $nets
        }
    }
    return $result
}

# Move one position in a list to another
proc shifted {positions from to} {
    set index [lsearch -exact $positions $from]
    return [lreplace $positions $index $index $to]
}

# Draw a pair of nfets in ABBA on one row and label its nets
proc pairRow {args} {
    set row [amret::pair_draw [dict merge {w 2 l 0.5 pattern ABBA} $args]]
    set tracks [dict get $row tracks]
    set index 0
    foreach {side net} {above GA above GB below DA below DB below VSS} {
        amret::trackPin $tracks $side $net [incr index]
    }
}

# Find the first or last nfet gate along x, in internal units
proc gate {which} {
    box values -100000 -100000 100000 100000
    select clear
    select area nmos
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set x [expr {$which eq "first" ? $x1 : $x2 - 1}]
    box values $x $y1 $x $y1
    select chunk nmos
    set result [select bbox]
    select clear
    return $result
}

# Find the next nfet gate to the right of a gate
proc gateAfter {gate} {
    lassign $gate x1 y1 x2 y2
    box values $x2 $y1 100000 [expr {$y1 + 1}]
    select area nmos
    set x [lindex [select bbox] 0]
    select clear
    box values $x $y1 $x $y1
    select chunk nmos
    set result [select bbox]
    select clear
    return $result
}

# Take the poly off a gate, which leaves plain diffusion under it
proc leaveOut {gate} {
    cut poly {*}$gate
}

# Cut a gate's poly from its pad and join it to the next gate above the diffusion
#
# The poly runs 0.22 um above the diffusion to the pad, so the join and
# the cut both fit in that stretch.
proc tieToNext {gate} {
    lassign $gate x1 y1 x2 y2
    lassign [gateAfter $gate] - - next
    cut poly $x1 [expr {$y2 + 24}] $x2 [expr {$y2 + 40}]
    fill poly $x1 [expr {$y2 + 6}] $next [expr {$y2 + 18}]
}

# Cut the diffusion of a gate and the strip right of it from the bottom
proc narrowEnd {gate by} {
    lassign $gate x1 y1 x2 y2
    cut ndiff,ndiffc $x1 $y1 100000 [expr {$y1 + round($by / 0.005)}]
}

# Place three common-centroid pairs in a 4 by 5 array, and a 3 by 3 block
# about the centre of a 7 by 7 one
set common [assign {TA BA} {1,1 2,3} {TB BB} {2,1 1,3} {TC BC} {1,2 2,2}]
set block {2,2 2,3 2,4 3,2 3,3 3,4 4,2 4,3 4,4}

# Parameters of amret_capcc_pair
set pair {rows 2 columns 4 capacitors {
    CA {units 4 nets {TA BA} bottom BA}
    CB {units 4 nets {TB BB} bottom BB}
}}

# Wire a dummy of a generated array to a net's top-plate track
#
# Its top-plate contact moves under the metal4 track of the net, which
# crosses every unit of a core row, and its bottom plate stays on the
# dummy net.
proc tieToTrack {parameters row column net} {
    set checked [amret::capcc_check $parameters]
    set w [dict get $checked w]
    set l [dict get $checked l]
    set topNets [dict get $checked topNets]
    lassign [amret::capccSlots $l [llength $topNets] [llength [dict get $checked bottomNets]]] - high
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area mimcap
    lassign [lmap value [select bbox] {expr {$value * 0.005}}] x1 y1 x2 y2
    select clear
    set pitchX [expr {($x2 - $x1 - $w) / ([dict get $checked columns] + 1)}]
    set pitchY [expr {($y2 - $y1 - $l) / ([dict get $checked rows] + 1)}]
    set x0 [expr {$x1 + $column * $pitchX}]
    set y0 [expr {$y1 + $row * $pitchY}]
    box values [amret::um $x0] [amret::um $y0] [amret::um [expr {$x0 + $w}]] [amret::um [expr {$y0 + $l}]]
    erase mimcc
    set y [expr {$y0 + [lindex $high [expr {[lsearch -exact $topNets $net] + 1}]]}]
    amret::rect mimcc [expr {$x0 + 0.5}] [expr {$y - 0.16}] [expr {$x0 + $w - 0.5}] [expr {$y + 0.16}]
}

# Draw an nfet in its ring and cut the ring's right side over a gap in um
proc cutRing {gap} {
    lassign [amret::ringcell_draw p nfet_01v8 2 0.5] x1 y1 x2 y2
    set middle [expr {($y1 + $y2) / 2.0}]
    box values [amret::um [expr {$x2 - 0.5}]] [amret::um $middle] \
        [amret::um [expr {$x2 + 0.1}]] [amret::um [expr {$middle + $gap}]]
    erase psubdiff,psubdiffcont,locali
}

set variants [list \
    ring_gap {cutRing 0.17} \
    ring_gap_narrow {cutRing 0.005} \
    ring_left_out {
        amret::device_draw nfet_01v8 2 0.5
    } \
    ring_beside {
        amret::device_draw nfet_01v8 2 0.5
        amret::guard_draw {kind p around {2.5 0 3.5 1}}
    } \
    ring_left_out_n {
        set bound [amret::device_draw pfet_01v8 2 0.5]
        amret::rect nwell {*}[amret::grow $bound 1]
    } \
    ring_wrong_kind {
        # Draw the nfet after the well is cut back, because Magic turns
        # ndiff painted over by nwell into pdiff
        set outer [amret::guard_draw {kind n around {0 -0.96 1.08 2.13}}]
        box values {*}[lmap value [amret::grow $outer -0.5] {amret::um $value}]
        erase nwell
        amret::device_draw nfet_01v8 2 0.5
    } \
    ring_no_well {
        amret::ringcell_draw n pfet_01v8 2 0.5
        box values [amret::um -100] [amret::um -100] [amret::um 100] [amret::um 100]
        erase nwell
    } \
    ring_outside_well {
        amret::ringcell_draw n pfet_01v8 2 0.5
        box values [amret::um -100] [amret::um -100] [amret::um 100] [amret::um 100]
        erase nwell
        amret::rect nwell -0.1 -1.0 1.1 2.1
    } \
    std_and_bare {
        amret::device_draw nfet_01v8 1 0.15
        box values [amret::um 5] 0 [amret::um 5] 0
        getcell sky130_fd_sc_hd__inv_1
    } \
    tgate_one_dummy {
        amret::tgate_draw {dummies both}
        cut pdiff,pdiffc,pmos {*}[island pdiff B]
    } \
    tgate_full_dummy {
        amret::tgate_draw {dummies A}
        widenNfet A 0.42
    } \
    tgate_undeclared {
        amret::tgate_draw {dummies both}
    } \
    tgate_two_dummies {
        amret::tgate_draw {dummies A}

        # Add a gate at the left end of the side A dummy, its new contact on the A bus
        lassign [island ndiff A] x1 y1 x2 y2
        fill ndiff [expr {$x1 - 104}] $y1 $x1 $y2
        fill poly [expr {$x1 - 42}] [expr {$y1 - 26}] [expr {$x1 - 12}] [expr {$y2 + 26}]
        fill ndiffc [expr {$x1 - 92}] [expr {$y1 + 12}] [expr {$x1 - 58}] [expr {$y2 - 12}]
        fill locali [expr {$x1 - 92}] -80 [expr {$x1 - 58}] [expr {$y2 + 4}]
        fill locali [expr {$x1 - 92}] -80 $x1 -46
    } \
    tgate_no_main {
        amret::tgate_draw {dummies both}
        cut ndiff,ndiffc,nmos {*}[island ndiff main]
    } \
    tgate_off_side {
        amret::tgate_draw {dummies both}

        # Cut the side A nfet dummy off its bus and join its contacts to each other
        lassign [island ndiff A] x1 y1 x2 y2
        cut locali $x1 -40 $x2 -20
        fill locali $x1 -18 $x2 0
    } \
    tgate_no_port {
        amret::tgate_draw {dummies both}
        lassign [island ndiff A] x1 y1 x2 y2
        set top [lindex [island pdiff A] 1]
        box values -100000 [expr {$y2 + 1}] [expr {$x1 - 1}] [expr {$top - 1}]
        erase labels
    } \
    tgate_wide_2 {
        amret::tgate_draw {wn 2 wp 4 dummies both}
        widenNfet A 0.02
    } \
    tgate_narrow_2 {
        amret::tgate_draw {wn 2 wp 4 dummies both}
        narrowNfet B 0.02
    } \
    tgate_wide_half {
        amret::tgate_draw {wn 2 wp 4 dummies both}
        widenNfet A 0.005
    } \
    tgate_narrow_half {
        amret::tgate_draw {wn 2 wp 4 dummies both}
        narrowNfet B 0.005
    } \
    tgate_unit_clean {
        amret::tgate_draw {dummies both fingers 2}
    } \
    tgate_unit_undeclared {
        amret::tgate_draw {dummies both fingers 2}
    } \
    tgate_unit_one {
        amret::tgate_draw {dummies both}
    } \
    tgate_unit_narrow_first {
        amret::tgate_draw {wn 2 wp 4 dummies both fingers 2}
        narrowFinger 0 0.02
    } \
    tgate_unit_narrow_second {
        amret::tgate_draw {wn 2 wp 4 dummies both fingers 2}
        narrowFinger 1 0.02
    } \
    tgate_unit_narrow_half {
        amret::tgate_draw {wn 2 wp 4 dummies both fingers 2}
        narrowFinger 1 0.005
    } \
    tgate_unit_split {
        amret::tgate_draw {dummies both fingers 2}

        # Cut the nfet row's metal1 A bus between the middle and the right stripe
        cut metal1 140 -90 180 -36
    } \
    arr_clean [list mimArray 4 5 $common] \
    arr_size_columns [list mimArray 4 5 $common] \
    arr_size_rows [list mimArray 4 5 $common] \
    arr_ring_unit_out [list mimArray 4 5 $common {0,3}] \
    arr_corner_out [list mimArray 4 5 $common {3,0}] \
    arr_off_centre [list mimArray 4 5 [assign {TA BA} {1,1 2,1} {TB BB} {1,3 2,3} {TC BC} {1,2 2,2}]] \
    arr_off_grid [list mimArray 4 5 $common {} {0,2 {0.005 0} 2,4 {0 -0.005}}] \
    arr_centroid_past_x [list mimArray 7 7 [assign {TA BA} [shifted $block 3,4 3,5]]] \
    arr_centroid_past_y [list mimArray 7 7 [assign {TA BA} [shifted $block 2,3 1,3]]] \
    arr_centroid_inside_x [list mimArray 7 7 [assign {TA BA} [shifted [concat $block 1,3 5,3] 3,4 3,5]]] \
    arr_centroid_inside_y [list mimArray 7 7 [assign {TA BA} [shifted [concat $block 3,1 3,5] 2,3 1,3]]] \
    arr_no_plate {
        mimArray 4 5 $common
        box values [amret::um 23] [amret::um 11] [amret::um 35] [amret::um 23]
        erase metal3
    } \
    arr_no_units {
        amret::ringcell_draw p nfet_01v8 2 0.5
    } \
    arr_ring_top_signal [list mimArray 4 5 [dict merge $common [assign {TD VSS} {0,2 3,2}]]] \
    arr_ring_bottom_signal [list mimArray 4 5 [dict merge $common [assign {VSS BD} {0,2 3,2}]]] \
    arr_ring_other_net [list mimArray 4 5 [dict merge $common [assign {VDD VDD} {0,2}]]] \
    arr_ring_signal_net [list mimArray 4 5 [dict merge $common [assign {TA TA} {1,0}]]] \
    capcc_clean {
        amret::capcc_draw $pair
    } \
    capcc_ring_working {
        amret::capcc_draw $pair
        tieToTrack $pair 1 0 TA
    } \
    kit_mim_array {
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 kit_array nx 3 ny 3
    } \
    undeclared_cell {
        amret::ringcell_draw p nfet_01v8 2 0.5
    } \
    row_clean {
        pairRow
    } \
    row_left_out {
        pairRow
        leaveOut [gate first]
    } \
    row_right_out {
        pairRow
        leaveOut [gate last]
    } \
    row_tied {
        pairRow
        tieToNext [gate first]
    } \
    row_narrow {
        pairRow
        narrowEnd [gate last] 0.5
    } \
    row_short {
        pairRow
    } \
    row_two {
        pairRow
        pairRow at {0 -12} flip 1
    } \
    row_and_single {
        amret::ringcell_draw p nfet_01v8 2 0.5
        pairRow at {12 0}
    } \
    row_turned {
        pairRow
        leaveOut [gate last]
        box values -100000 -100000 100000 100000
        select area
        rotate 90
        select clear
    } \
    empty_cell {} \
]

# Draw each variant in a new cell and write its GDS
foreach {name body} $variants {
    drc off
    file delete -force $name.mag $name.gds
    load $name -silent
    if {[catch {eval $body} message]} {
        puts "variant $name error $message"
        continue
    }
    gds write $name.gds
    puts "variant $name written"
}
quit -noprompt
