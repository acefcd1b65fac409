# Gain stages and their bias
source [file join [file dirname [info script]] common.tcl]

# Join two tracks by a metal3 strap at x, with a via2 on each
proc strap {x ys} {
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.24}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.24}]
    amret::rect metal3 [expr {$x - 0.20}] $y1 [expr {$x + 0.20}] $y2
    foreach y $ys {
        amret::rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
}

proc spanPoint {tracks side net fraction} {
    lassign [amret::track $tracks $side $net] y x1 x2
    return [amret::snap [expr {$x1 + $fraction * ($x2 - $x1)}]]
}

build amret_gain_core {
    set ring 0.41

    # Size the NMOS rows, flipped so that their drains face the loads
    set bias {w 2 l 4 reference IBIAS ratios {IBIAS 1 pbias 2} flip 1}
    set pair [list w $::sizes(pair_w) l $::sizes(pair_l) pattern ABBA ga vi1 gb vref da vu1 db vref flip 1]
    set stage {w 6 l 2 units {A A A} gates {A vi2} drains {A out} flip 1}
    set extents [list [amret::mirror_extent $bias] [amret::pair_extent $pair] [amret::row_extent $stage]]

    # Place them side by side with their rings overlapping and their tops level
    set top 0.0
    set left 0.0
    set placed {}
    foreach extent $extents {
        lassign $extent x1 y1 x2 y2
        lappend placed [list [amret::snap [expr {$left - $x1}]] [amret::snap [expr {$top - $y2}]]]
        set left [expr {$left + ($x2 - $x1) - $ring}]
    }
    dict set bias at [lindex $placed 0]
    dict set pair at [lindex $placed 1]
    dict set stage at [lindex $placed 2]
    set biasRow [amret::mirror_draw $bias]
    set pairRow [amret::pair_draw $pair]
    set stageRow [amret::row_draw $stage]

    # Put the PMOS loads above, clear of the substrate rings by the well margin
    set half {out out out vu1 vref vref vu1}
    set loads [dict create type pfet_01v8 w 2 l 3 reference pbias \
        ratios {pbias 1 vu1 4 vref 4 out 6} pattern [concat $half pbias [lreverse $half]]]
    lassign [amret::mirror_extent $loads] x1 y1
    dict set loads at [list [amret::snap [expr {-$x1}]] [amret::snap [expr {$top + 0.50 - $y1}]]]
    set loadRow [amret::mirror_draw $loads]

    # Join each stage to its load, and A3's gate to its drain
    set nTracks [concat [dict get $biasRow tracks] [dict get $pairRow tracks] [dict get $stageRow tracks]]
    set pTracks [dict get $loadRow tracks]
    set straps [list \
        pbias [dict get $biasRow tracks] below 0.5 {} \
        vu1 [dict get $pairRow tracks] below 0.3 {} \
        vref [dict get $pairRow tracks] below 0.7 {above vref} \
        out [dict get $stageRow tracks] below 0.5 {}]
    foreach {net tracks side fraction extra} $straps {
        set x [spanPoint $tracks $side $net $fraction]
        set ys [list [lindex [amret::track $tracks $side $net] 0] [lindex [amret::track $pTracks below $net] 0]]
        if {[llength $extra]} {
            lappend ys [lindex [amret::track $tracks {*}$extra] 0]
        }
        strap $x $ys
    }

    # Label the ports
    amret::trackPin [dict get $pairRow tracks] above vi1 1
    amret::trackPin [dict get $pairRow tracks] below vu1 2
    amret::trackPin [dict get $pairRow tracks] below vref 3
    amret::trackPin [dict get $stageRow tracks] above vi2 4
    amret::trackPin [dict get $stageRow tracks] below out 5
    amret::trackPin [dict get $biasRow tracks] below IBIAS 6
    amret::trackPin [dict get $loadRow tracks] below VDD 7
    amret::trackPin [dict get $pairRow tracks] below VSS 8
}
