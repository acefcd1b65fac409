# Generator parameter checks
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib amret amret.tcl]

proc refused {command pattern} {
    if {![catch {uplevel 1 $command} message]} {
        return "accepted"
    }
    if {![string match $pattern $message]} {
        return "wrong message: $message"
    }
    return refused
}

# Gate sizes at and just past each limit
test tgate-defaults {defaults pass their own check} {
    dict get [amret::tgate_check {}] wn
} 0.84
test tgate-nfet-width-limit {nfet of 0.42 um without dummies is legal} {
    dict get [amret::tgate_check {wn 0.42 dummies none}] wn
} 0.42
test tgate-nfet-width-under {nfet of 0.415 um is refused} {
    refused {amret::tgate_check {wn 0.415 dummies none}} "*nfet width 0.415 um is under*0.42*"
} refused
test tgate-pfet-width-under {pfet of 0.415 um is refused} {
    refused {amret::tgate_check {wp 0.415 dummies none}} "*pfet width 0.415 um is under*"
} refused
test tgate-length-limit {length of 0.15 um is legal} {
    dict get [amret::tgate_check {l 0.15}] l
} 0.15
test tgate-length-under {length of 0.145 um is refused} {
    refused {amret::tgate_check {l 0.145}} "*length 0.145 um is under*0.15*"
} refused
test tgate-dummy-limit {nfet of 0.84 um carries 0.42 um dummies} {
    dict get [amret::tgate_check {wn 0.84 wp 0.84 dummies both}] dummies
} both
test tgate-dummy-under {nfet of 0.83 um would need a 0.415 um dummy} {
    refused {amret::tgate_check {wn 0.83 dummies A}} "*nfet_01v8 dummy of 0.415 um is narrower than 0.42 um*"
} refused
test tgate-pfet-dummy-under {pfet of 0.83 um would need a 0.415 um dummy} {
    refused {amret::tgate_check {wp 0.83 dummies B}} "*pfet_01v8 dummy of 0.415 um*"
} refused
test tgate-dummy-none {nfet of 0.5 um is legal without dummies} {
    dict get [amret::tgate_check {wn 0.5 dummies none}] wn
} 0.5
test tgate-side-unknown {an unknown dummy side is refused} {
    refused {amret::tgate_check {dummies C}} "*unknown dummy side 'C'*"
} refused
test tgate-parameter-unknown {an unknown parameter is refused} {
    refused {amret::tgate_check {width 1}} "*unknown tgate parameter 'width'*"
} refused
test tgate-garbled {a width that is no number is refused} {
    refused {amret::tgate_check {wn 0.8x}} "*wn must be a number*"
} refused
test tgate-off-grid {a width off the 5 nm grid is refused} {
    refused {amret::tgate_check {wn 0.843}} "*off the 0.005 um grid*"
} refused

# Unit fingers at and just past each limit
test tgate-fingers-limit {a 0.84 um nfet splits into two fingers of 0.42 um} {
    dict get [amret::tgate_check {wn 0.84 wp 1.68 fingers 2}] fingers
} 2
test tgate-fingers-three {a 1.26 um nfet splits into three fingers of 0.42 um} {
    dict get [amret::tgate_check {wn 1.26 wp 2.52 fingers 3}] fingers
} 3
test tgate-fingers-under {an nfet of 0.83 um would need fingers of 0.415 um} {
    refused {amret::tgate_check {wn 0.83 fingers 2 dummies none}} \
        "*nfet_01v8 split into 2 fingers of 0.415 um, narrower than 0.42 um*"
} refused
test tgate-fingers-pfet-under {a pfet of 1.25 um would need three fingers of 0.416 um} {
    refused {amret::tgate_check {wn 1.26 wp 1.25 fingers 3 dummies none}} \
        "*pfet_01v8 split into 3 fingers*narrower than 0.42 um*"
} refused
test tgate-fingers-off-grid {fingers of 0.4225 um are off the grid} {
    refused {amret::tgate_check {wn 0.845 fingers 2 dummies none}} \
        "*nfet_01v8 finger width 0.4225 um is off the 0.005 um grid*"
} refused
test tgate-fingers-zero {no fingers at all is refused} {
    refused {amret::tgate_check {fingers 0}} "*fingers must be a whole number of at least 1, not '0'*"
} refused
test tgate-fingers-fraction {a fraction of a finger is refused} {
    refused {amret::tgate_check {fingers 1.5}} "*fingers must be a whole number*'1.5'*"
} refused
test tgate-fingers-garbled {a finger count that is no number is refused} {
    refused {amret::tgate_check {fingers two}} "*fingers must be a whole number*'two'*"
} refused

# Ring sizes at and just past each limit
test ring-width-limit {ring of 0.29 um is legal} {
    dict get [amret::guard_check {width 0.29}] width
} 0.29
test ring-width-under {ring of 0.285 um is refused} {
    refused {amret::guard_check {width 0.285}} "*ring width 0.285 um is under*0.29*"
} refused
test ring-clearance-under {clearance of 0.295 um is refused} {
    refused {amret::guard_check {clearance 0.295}} "*ring clearance 0.295 um is under*"
} refused
test ring-gate-under {a gate with a 0.285 um ring is refused} {
    refused {amret::tgate_check {ring 0.285}} "*ring width 0.285 um*"
} refused
test ring-kind-unknown {an unknown ring kind is refused} {
    refused {amret::guard_check {kind x}} "*unknown ring kind 'x'*"
} refused
test ring-box-garbled {a box of three numbers is refused} {
    refused {amret::guard_check {around {0 0 1}}} "*box of four numbers*"
} refused
test ring-around-cell {a ring around the edit cell is legal} {
    dict get [amret::guard_check {around cell}] around
} cell
test ring-around-cell-narrow {a ring of 0.285 um around the edit cell is refused too} {
    refused {amret::guard_check {around cell width 0.285}} "*ring width 0.285 um is under*"
} refused
test ring-box-empty {an empty box is refused} {
    refused {amret::guard_check {around {1 0 1 2}}} "*is empty*"
} refused

# Devices of the ring test cells
test device-length-under {a device length under the kit minimum is refused} {
    refused {amret::checkDevice nfet_01v8 1 0.145 device} "*length 0.145 um is under*"
} refused
test device-unknown {a device of another kit is refused} {
    refused {amret::checkDevice nokit_nfet 1 0.15 device} "*unknown device 'nokit_nfet'*"
} refused

# Capacitor array parameters
set opamp {
    C1 {units 12 nets {vi1 a} bottom a}
    C2 {units 12 nets {vref c} bottom c}
    Ct {units 6 nets {vi1 t} bottom t}
    Ch {units 6 nets {h vu1} bottom vu1}
    Cf {units 6 nets {vi2 OUT} bottom OUT}
}
set pair {CA {units 4 nets {TA BA} bottom BA} CB {units 4 nets {TB BB} bottom BB}}
set oddPair {CA {units 5 nets {TA BA} bottom BA} CB {units 4 nets {TB BB} bottom BB}}

test capcc-opamp-grid {the op-amp array fills a 6 x 7 core, top and bottom nets apart} {
    set p [amret::capcc_check [list capacitors $opamp]]
    list [dict get $p rows] [dict get $p columns] [dict get $p topNets] [dict get $p bottomNets]
} {6 7 {vi1 vref h vi2} {a c t vu1 OUT VSS}}
test capcc-pair-grid {eight units take a 2 x 4 core} {
    set p [amret::capcc_check [list capacitors $pair]]
    list [dict get $p rows] [dict get $p columns]
} {2 4}
test capcc-odd-centre {an odd count takes the centre of a 3 x 3 core} {
    set p [amret::capcc_check [list capacitors $oddPair]]
    list [dict get $p rows] [dict get $p columns]
} {3 3}
test capcc-odd-no-centre {an odd count on a 2 x 5 core is refused} {
    refused {amret::capcc_check [list capacitors $oddPair rows 2 columns 5]} "*odd unit count*centre unit*2 x 5*"
} refused
test capcc-two-odd {two odd counts cannot share the centre} {
    refused {amret::capcc_check {capacitors {CA {units 3 nets {TA BA} bottom BA} CB {units 5 nets {TB BB} bottom BB}} rows 3 columns 3}} \
        "*only one can take the centre unit*"
} refused
test capcc-unit-limit {a unit of 1 um width is legal} {
    dict get [amret::capcc_check [list capacitors $pair w 1]] w
} 1
test capcc-unit-under {a unit of 0.995 um width is refused} {
    refused {amret::capcc_check [list capacitors $pair w 0.995]} "*unit w 0.995 um is under the cap_mim_m3_1 minimum of 1.0 um*"
} refused
test capcc-length-under {a unit of 0.995 um length is refused} {
    refused {amret::capcc_check [list capacitors $pair l 0.995]} "*unit l 0.995 um is under*"
} refused
test capcc-length-tracks {a unit too short for its tracks is refused} {
    refused {amret::capcc_check [list capacitors $opamp l 3]} "*cannot carry 4 top-plate and 6 bottom-plate tracks*"
} refused
test capcc-full {a core that holds the units exactly is legal} {
    dict get [amret::capcc_check [list capacitors $pair rows 2 columns 4]] rows
} 2
test capcc-overfull {nine units on a 2 x 4 core are refused} {
    refused {amret::capcc_check [list capacitors $oddPair rows 2 columns 4]} "*9 units do not fit a core of 2 x 4*"
} refused
test capcc-unknown-net {a bottom plate on a net the capacitor lacks is refused} {
    refused {amret::capcc_check {capacitors {CA {units 4 nets {TA BA} bottom BX}}}} "*unknown net 'BX' for the bottom plate of CA*"
} refused
test capcc-net-both-plates {a net on a top and a bottom plate is refused} {
    refused {amret::capcc_check {capacitors {CA {units 4 nets {TA BA} bottom BA} CB {units 4 nets {BA BB} bottom BB}}}} \
        "*net BA is on a top plate and on a bottom plate*"
} refused
test capcc-dummy-bottom {a bottom plate on the dummy net shares its track, which runs last} {
    dict get [amret::capcc_check {capacitors {CA {units 4 nets {TA VSS} bottom VSS} CB {units 4 nets {TB BB} bottom BB}}}] bottomNets
} {BB VSS}
test capcc-dummy-on-top {the dummy net on a top plate is refused} {
    refused {amret::capcc_check {capacitors {CA {units 4 nets {VSS BA} bottom BA}}}} "*net VSS is on a top plate*"
} refused
test capcc-net-garbled {a net name with a space is refused} {
    refused {amret::capcc_check {capacitors {CA {units 4 nets {{T A} BA} bottom BA}}}} "*is not a plain net name*"
} refused
test capcc-units-garbled {a unit count that is no whole number is refused} {
    refused {amret::capcc_check {capacitors {CA {units 4x nets {TA BA} bottom BA}}}} "*whole number of units, not '4x'*"
} refused
test capcc-key-unknown {an unknown key of a capacitor is refused} {
    refused {amret::capcc_check {capacitors {CA {units 4 nets {TA BA} bottom BA top TA}}}} "*unknown key 'top' for capacitor CA*"
} refused
test capcc-parameter-unknown {an unknown parameter is refused} {
    refused {amret::capcc_check [list capacitors $pair unit 10]} "*unknown capcc parameter 'unit'*"
} refused
test capcc-empty {an array without capacitors is refused} {
    refused {amret::capcc_check {}} "*needs a list of capacitors*"
} refused
test capcc-rows-alone {rows without columns are refused} {
    refused {amret::capcc_check [list capacitors $pair rows 2]} "*give both rows and columns*"
} refused

# Arrays small enough for a one-row core
proc core {args} {
    set capacitors {}
    set index 0
    foreach units $args {
        incr index
        dict set capacitors C$index [list units $units nets [list T$index B$index] bottom B$index]
    }
    set p [amret::capcc_check [list capacitors $capacitors]]
    return "[dict get $p rows] x [dict get $p columns]"
}

test capcc-one-row-cores {arrays of 1, 2, 3, 5, 7, 11 and 13 units take one core row} {
    list [core 1] [core 2] [core 1 2] [core 1 4] [core 3 4] [core 5 6] [core 6 7]
} {{1 x 1} {1 x 2} {1 x 3} {1 x 5} {1 x 7} {1 x 11} {1 x 13}}
test capcc-two-rows {an array of 4 units takes a 2 x 2 core} {
    core 2 2
} {2 x 2}
test capcc-two-single-units {two capacitors of one unit each are refused, so two capacitors need 3 units at least} {
    refused {core 1 1} "*C1 and C2 have odd unit counts*"
} refused

# Port buses at the kit's minimum metal3 area of 0.24 um2
proc busSpan {ys} {
    lassign [amret::capccBusSpan $ys] y1 y2
    list [format %.3f $y1] [format %.3f $y2] [format %.3f [expr {($y2 - $y1) * $amret::capBus}]]
}

test capcc-bus-one-track {a bus over one track is lengthened to 0.60 um about it} {
    busSpan {5.0}
} {4.700 5.300 0.240}
test capcc-bus-just-short {a bus of 0.59 um over two tracks is lengthened to 0.60 um} {
    busSpan {5.0 5.19}
} {4.795 5.395 0.240}
test capcc-bus-at-limit {a bus of 0.60 um over two tracks is kept} {
    busSpan {5.0 5.2}
} {4.800 5.400 0.240}
test capcc-bus-long {a bus over several rows is kept, with its tracks in either order} {
    list [busSpan {1.0 12.5 24.0}] [busSpan {24.0 1.0 12.5}]
} {{0.800 24.200 9.360} {0.800 24.200 9.360}}
test capcc-bus-no-track {a bus without a track is refused} {
    refused {amret::capccBusSpan {}} "*a bus needs at least one track*"
} refused
test capcc-bus-garbled {a track height that is no number is refused} {
    refused {amret::capccBusSpan {5.0 5.2x}} "*track height must be a number, not '5.2x'*"
} refused

# Placement of the units
proc centroids {placement} {
    set sums {}
    dict for {position name} $placement {
        lassign [split $position ,] row column
        dict lappend sums $name [list $row $column]
    }
    set result {}
    foreach name [lsort [dict keys $sums]] {
        set rows 0.0
        set columns 0.0
        set units [dict get $sums $name]
        foreach unit $units {
            set rows [expr {$rows + [lindex $unit 0]}]
            set columns [expr {$columns + [lindex $unit 1]}]
        }
        lappend result $name [llength $units] \
            [format %.3f [expr {$rows / [llength $units]}]] [format %.3f [expr {$columns / [llength $units]}]]
    }
    return $result
}
proc spans {placement name} {
    set rows {}
    set columns {}
    dict for {position label} $placement {
        if {$label ne $name} continue
        lassign [split $position ,] row column
        lappend rows $row
        lappend columns $column
    }
    return [list [expr {[tcl::mathfunc::max {*}$rows] - [tcl::mathfunc::min {*}$rows]}] \
        [expr {[tcl::mathfunc::max {*}$columns] - [tcl::mathfunc::min {*}$columns]}]]
}

test capcc-place-centroids {every op-amp capacitor has its units and its centroid at the centre} {
    centroids [amret::capccPlace $opamp 6 7]
} {C1 12 2.500 3.000 C2 12 2.500 3.000 Cf 6 2.500 3.000 Ch 6 2.500 3.000 Ct 6 2.500 3.000}
test capcc-place-odd {the odd capacitor takes the centre, and the centre of a spare grid is a dummy} {
    list [centroids [amret::capccPlace $oddPair 3 3]] [dict get [amret::capccPlace $pair 3 3] 1,1]
} {{CA 5 1.000 1.000 CB 4 1.000 1.000} {}}
test capcc-place-spread {each op-amp capacitor spans at least 4 of 6 rows and 5 of 7 columns} {
    set placement [amret::capccPlace $opamp 6 7]
    set narrow {}
    foreach name {C1 C2 Ct Ch Cf} {
        lassign [spans $placement $name] rows columns
        if {$rows < 3 || $columns < 4} {
            lappend narrow "$name $rows $columns"
        }
    }
    set narrow
} {}
test capcc-place-repeat {the placement is the same every time} {
    expr {[amret::capccPlace $opamp 6 7] eq [amret::capccPlace $opamp 6 7]}
} 1

# Device rows, pairs and mirrors at and past each limit
test row-defaults {defaults pass their own check, with the source on the ring's net} {
    list [dict get [amret::row_check {}] source] [dict get [amret::row_check {type pfet_01v8}] source]
} {VSS VDD}
test row-width-limit {fingers of 0.42 um by 0.15 um are legal} {
    dict get [amret::row_check {w 0.42 l 0.15}] w
} 0.42
test row-width-under {a finger of 0.415 um is refused} {
    refused {amret::row_check {w 0.415}} "*row finger width 0.415 um is under the nfet_01v8 minimum of 0.42 um*"
} refused
test row-length-under {a pfet finger of 0.145 um is refused} {
    refused {amret::row_check {type pfet_01v8 l 0.145}} "*row finger length 0.145 um is under the pfet_01v8 minimum*"
} refused
test row-type {a device that the kit's thin-oxide set does not hold is refused} {
    refused {amret::row_check {type nfet_nokit}} "*unknown device 'nfet_nokit'*"
} refused
test row-no-gate {a unit without a gate net is refused} {
    refused {amret::row_check {units {A B} gates {A G} drains {A D B E}}} "*unit B has no net in gates*"
} refused
test row-drain-on-source {a drain on the source net is refused} {
    refused {amret::row_check {drains {A VSS}}} "*unit A has its drain on the source net VSS*"
} refused
test row-no-units {a row without units is refused} {
    refused {amret::row_check {units {}}} "*at least one unit*"
} refused
test row-garbled {a garbled width and an unknown key are refused} {
    list [refused {amret::row_check {w 1.0x}} "*w must be a number*"] \
        [refused {amret::row_check {fingers 4}} "*unknown row parameter 'fingers'*"]
} {refused refused}

test pair-defaults {the default pair is ABBA} {
    dict get [amret::pair_check {}] pattern
} ABBA
test pair-pattern-unknown {a pattern with a third device is refused} {
    refused {amret::pair_check {pattern ABCA}} "*unknown pair pattern 'ABCA'*"
} refused
test pair-pattern-empty {an empty pattern is refused} {
    refused {amret::pair_check {pattern {}}} "*unknown pair pattern ''*"
} refused
test pair-pattern-unequal {unequal units of A and B are refused, in both orders} {
    list [refused {amret::pair_check {pattern AAB}} "*2 units of A and 1 of B*"] \
        [refused {amret::pair_check {pattern ABB}} "*1 units of A and 2 of B*"]
} {refused refused}
test pair-width-under {a pair finger of 0.415 um is refused} {
    refused {amret::pair_check {w 0.415}} "*width 0.415 um is under*"
} refused
test pair-drains {a pair whose drains are one net is refused} {
    refused {amret::pair_check {da D db D}} "*two drains are one net*"
} refused
test pair-given-pattern {a given interleave is taken} {
    dict get [amret::pairRow [amret::pair_check {pattern BAAB}]] units
} {B A A B}

# Patterns whose two centroids differ, and patterns that share one
test pair-centroid-review {the review's two patterns are refused, with the pattern named} {
    list [refused {amret::pair_check {pattern AABBBAAB}} "*pair pattern 'AABBBAAB' has the centroid of A at unit 3 and of B at unit 4*"] \
        [refused {amret::pair_check {pattern BBAA}} "*pair pattern 'BBAA' has the centroid of A at unit 2.5 and of B at unit 0.5*"]
} {refused refused}
test pair-centroid-swapped {the mirror images and swapped orders are refused too} {
    list [refused {amret::pair_check {pattern BBAAABBA}} "*pair pattern 'BBAAABBA' has the centroid of A at unit 4 and of B at unit 3*"] \
        [refused {amret::pair_check {pattern AABB}} "*pair pattern 'AABB' has the centroid of A at unit 0.5 and of B at unit 2.5*"]
} {refused refused}
test pair-centroid-alternate {an alternating pattern is refused in either order} {
    list [refused {amret::pair_check {pattern ABAB}} "*pair pattern 'ABAB' has the centroid of A at unit 1 and of B at unit 2*"] \
        [refused {amret::pair_check {pattern BABA}} "*pair pattern 'BABA' has the centroid of A at unit 2 and of B at unit 1*"] \
        [refused {amret::pair_check {pattern AB}} "*pair pattern 'AB' has the centroid of A at unit 0 and of B at unit 1*"]
} {refused refused refused}
test pair-centroid-just-off {one swap of neighbours in ABBAABBA moves the centroids half a unit apart, in either direction} {
    list [refused {amret::pair_check {pattern ABBABABA}} "*centroid of A at unit 3.75 and of B at unit 3.25*"] \
        [refused {amret::pair_check {pattern BAABABAB}} "*centroid of A at unit 3.25 and of B at unit 3.75*"]
} {refused refused}
test pair-centroid-shared {common-centroid patterns of 4 and 8 units are taken} {
    lmap pattern {ABBA BAAB ABBAABBA BAABBAAB} {dict get [amret::pair_check [list pattern $pattern]] pattern}
} {ABBA BAAB ABBAABBA BAABBAAB}
test pair-centroid-just-inside {an 8-unit pattern that alternates in each half shares its centroid} {
    list [dict get [amret::pair_check {pattern ABABBABA}] pattern] [dict get [amret::pair_check {pattern AABBBBAA}] pattern]
} {ABABBABA AABBBBAA}

test mirror-defaults {the default mirror centres its reference between its output's units} {
    dict get [amret::mirrorRow [amret::mirror_check {}]] units
} {OUT REF OUT}
test mirror-odd {two nets with odd units cannot share the centre, in either order} {
    list [refused {amret::mirror_check {ratios {REF 1 OUT 3}}} "*cannot centre REF and OUT*"] \
        [refused {amret::mirror_check {ratios {REF 3 OUT 1}}} "*cannot centre REF and OUT*"]
} {refused refused}
test mirror-odd-output {an odd output takes the centre, then the reference and the output alternate outwards} {
    dict get [amret::mirrorRow [amret::mirror_check {ratios {REF 2 OUT 3}}]] units
} {OUT REF OUT REF OUT}
test mirror-ratio-whole {a ratio that is not a whole number of units is refused} {
    list [refused {amret::mirror_check {ratios {REF 1 OUT 1.5}}} "*ratio of OUT must be a whole number of units, not '1.5'*"] \
        [refused {amret::mirror_check {ratios {REF 1 OUT 0}}} "*ratio of OUT must be a whole number*"]
} {refused refused}
test mirror-reference {a reference without a ratio is refused} {
    refused {amret::mirror_check {reference R ratios {REF 1 OUT 2}}} "*reference R has no ratio*"
} refused
test mirror-no-output {a mirror without an output is refused} {
    refused {amret::mirror_check {ratios {REF 1}}} "*at least one output*"
} refused
test mirror-length-under {a mirror finger of 0.145 um is refused} {
    refused {amret::mirror_check {l 0.145}} "*length 0.145 um is under*"
} refused
test mirror-pattern-off-centre {a given pattern that moves a net off the centre is refused} {
    refused {amret::mirror_check {ratios {REF 1 OUT 2} pattern {REF OUT OUT}}} "*does not centre REF*"
} refused
test mirror-pattern-count {a given pattern with the wrong units is refused} {
    list [refused {amret::mirror_check {ratios {REF 1 OUT 2} pattern {OUT REF OUT OUT}}} "*4 units, the ratios 3*"] \
        [refused {amret::mirror_check {ratios {REF 1 OUT 2} pattern {OUT OUT OUT}}} "*holds 0 units of REF*"]
} {refused refused}

# Centroid of each net of a row's units, in places from the left
proc rowCentroids {units} {
    set result {}
    foreach net [lsort -unique $units] {
        set places [lsearch -all -exact $units $net]
        lappend result $net [llength $places] [format %.2f [expr {[tcl::mathop::+ {*}$places] / double([llength $places])}]]
    }
    return $result
}

test mirror-pattern-loads {the load mirror's own ratios centre every net without a given pattern} {
    rowCentroids [amret::mirrorPattern {pbias 1 vu1 4 vref 4 out 6} pbias]
} {out 6 7.00 pbias 1 7.00 vref 4 7.00 vu1 4 7.00}
test mirror-pattern-even {an even row is filled from the middle pair out} {
    amret::mirrorPattern {REF 2 A 2 B 2} REF
} {B A REF REF A B}

# Shorted rows, whose drains sit on the source net
test row-shorted {a shorted row takes its drains on the source net} {
    dict get [amret::row_check {shorted 1 units {A B} gates {A G B H} drains {A VSS B VSS}}] shorted
} 1
test row-shorted-drain {a shorted row with one drain off the source net is refused} {
    refused {amret::row_check {shorted 1 units {A B} gates {A G B H} drains {A VSS B D}}} \
        "*unit B of a shorted row has its drain on D, not on the source net VSS*"
} refused
test row-shorted-flag {shorted must be 0 or 1} {
    list [refused {amret::row_check {shorted 2}} "*shorted must be 0 or 1, not '2'*"] \
        [refused {amret::row_check {shorted yes}} "*shorted must be 0 or 1, not 'yes'*"]
} {refused refused}

# MOS capacitor rows
test moscap-legal {each net takes its count of units, all drains on the rail} {
    set row [amret::moscapRow [amret::moscap_check {units {x1 2 x2 3}}]]
    list [dict get $row units] [dict get $row drains] [dict get $row source] [dict get $row shorted]
} {{x1 x1 x2 x2 x2} {x1 VSS x2 VSS} VSS 1}
test moscap-pfet-rail {a pfet row sits on VDD} {
    dict get [amret::moscapRow [amret::moscap_check {type pfet_01v8 units {C 1}}]] source
} VDD
test moscap-units-garbled {a unit list that is not nets with counts is refused} {
    list [refused {amret::moscap_check {units {x1 2 x2}}} "*moscap units must name each net with its count of units, not 'x1 2 x2'*"] \
        [refused {amret::moscap_check {units {}}} "*moscap units must name each net*not ''*"]
} {refused refused}
test moscap-count {a count of 0, 1.5 or x is refused, and 1 is taken} {
    list [refused {amret::moscap_check {units {C 0}}} "*units of C must be a whole number of 1 or more, not '0'*"] \
        [refused {amret::moscap_check {units {C 1.5}}} "*units of C must be a whole number of 1 or more, not '1.5'*"] \
        [refused {amret::moscap_check {units {C x}}} "*units of C must be a whole number of 1 or more, not 'x'*"] \
        [dict get [amret::moscap_check {units {C 1}}] units]
} {refused refused refused {C 1}}
test moscap-net-garbled {a net name that is not a plain word is refused} {
    list [refused {amret::moscap_check {units {1C 2}}} "*moscap net '1C' is not a plain net name*"] \
        [refused {amret::moscap_check {units {C-1 2}}} "*moscap net 'C-1' is not a plain net name*"]
} {refused refused}
test moscap-key-unknown {an unknown key is refused} {
    refused {amret::moscap_check {units {C 1} width 4}} "*unknown moscap parameter 'width'*"
} refused
test moscap-width-under {a finger of 0.415 um is refused} {
    refused {amret::moscap_check {units {C 1} w 0.415}} "*row finger width 0.415 um is under the nfet_01v8 minimum*"
} refused
test moscap-net-twice {a net given twice is refused, not counted once} {
    refused {amret::moscap_check {units {C 1 C 2}}} "*C*twice*"
} refused
test moscap-rail-other {a rail other than the ring's net, which the ring would short to the body, is refused} {
    list [refused {amret::moscap_check {units {C 1} rail VDD}} "*must be VSS*"] \
        [refused {amret::moscap_check {type pfet_01v8 units {C 1} rail VSS}} "*must be VDD*"] \
        [dict get [amret::moscapRow [amret::moscap_check {units {C 1} rail VSS}]] source]
} {refused refused VSS}
test moscap-net-on-rail {a capacitor net on the rail, which shorts its plates, is refused} {
    list [refused {amret::moscap_check {units {VSS 2}}} "*VSS*"] \
        [refused {amret::moscap_check {units {C 1} rail C}} "*C*"]
} {refused refused}
test moscap-type {a device of another kit is refused with its name} {
    refused {amret::moscap_check {type nfet_nokit}} "*unknown device 'nfet_nokit'*"
} refused

# Standard-cell rows read from the kit's LEF
set kit sky130_fd_sc_hd__
set chain [list [list i1 ${kit}inv_1 {A a Y b}] [list i2 ${kit}inv_1 {A b Y c}] \
    [list i3 ${kit}inv_1 {A c Y d}] [list n1 ${kit}nand2_1 {A d B a Y e}]]

test cellrow-legal {an inverter chain and a nand2 pass their check} {
    llength [dict get [amret::cellrow_check [list cells $chain reach {a 8.0}]] cells]
} 4
test cellrow-extent {the chain and its two taps span 6.44 um of one row} {
    lmap value [amret::cellrow_extent [list cells $chain]] {format %.3f $value}
} {0.000 0.000 6.440 2.720}
test cellrow-empty {a row without cells is refused} {
    refused {amret::cellrow_check {}} "*a cell row needs at least one cell*"
} refused
test cellrow-type-unknown {a cell type that the kit lacks is refused} {
    refused {amret::cellrow_check [list cells [list [list i1 ${kit}nokit_1 {A a Y b}]]]} \
        "*no cell sky130_fd_sc_hd__nokit_1 in the cell library*"
} refused
test cellrow-other-library {a cell of another library is refused} {
    refused {amret::cellrow_check {cells {{i1 sky130_fd_sc_nokit__inv_1 {A a Y b}}}}} \
        "*cell sky130_fd_sc_nokit__inv_1 is not of sky130_fd_sc_hd*"
} refused
test cellrow-pin-no-net {a pin without a net is refused} {
    refused {amret::cellrow_check [list cells [list [list i1 ${kit}inv_1 {A a}]]]} "*pin Y of i1 has no net*"
} refused
test cellrow-pin-unknown {a pin that the cell does not have is refused} {
    refused {amret::cellrow_check [list cells [list [list i1 ${kit}inv_1 {A a Y b B c}]]]} \
        "*sky130_fd_sc_hd__inv_1 has no pin B*"
} refused
test cellrow-pin-twice {a pin given two nets is refused} {
    refused {amret::cellrow_check [list cells [list [list i1 ${kit}inv_1 {A a A c Y b}]]]} "*pin A*"
} refused
test cellrow-name-twice {a cell name used twice is refused} {
    refused {amret::cellrow_check [list cells [list [list i1 ${kit}inv_1 {A a Y b}] [list i1 ${kit}inv_1 {A b Y c}]]]} \
        "*cell name i1 is used twice*"
} refused
test cellrow-cell-garbled {a cell without its pins, an odd pin list and a bad net name are refused} {
    list [refused {amret::cellrow_check [list cells [list [list i1 ${kit}inv_1]]]} "*each cell is a name, a type and its pins*"] \
        [refused {amret::cellrow_check [list cells [list [list i1 ${kit}inv_1 {A a Y}]]]} "*pins of i1 must be pin and net pairs*"] \
        [refused {amret::cellrow_check [list cells [list [list i1 ${kit}inv_1 {A 1a Y b}]]]} "*net of i1/A '1a' is not a plain net name*"]
} {refused refused refused}
test cellrow-reach-garbled {a reach list that is not nets with their x is refused} {
    list [refused {amret::cellrow_check [list cells $chain reach {a 8.0 b}]} "*reach must be nets, each with its x, not 'a 8.0 b'*"] \
        [refused {amret::cellrow_check [list cells $chain reach {a 8.0x}]} "*x to reach for a must be a number, not '8.0x'*"] \
        [refused {amret::cellrow_check [list cells $chain reach {1a 8.0}]} "*net to reach '1a' is not a plain net name*"]
} {refused refused refused}
test cellrow-reach-unknown-net {a reach for a net that no pin carries is refused} {
    refused {amret::cellrow_check [list cells $chain reach {nokit_net 8.0}]} "*nokit_net*"
} refused
test cellrow-taps {taps 2 um apart are legal, 1.995 um apart are refused} {
    list [dict get [amret::cellrow_check [list cells $chain tapEvery 2.0]] tapEvery] \
        [refused {amret::cellrow_check [list cells $chain tapEvery 1.995]} "*taps must be at least 2 um apart*"] \
        [refused {amret::cellrow_check [list cells $chain tapEvery 2x]} "*tapEvery must be a number*"]
} {2.0 refused refused}
test cellrow-origin-garbled {an origin that is not two numbers is refused} {
    refused {amret::cellrow_check [list cells $chain at {0 x}]} "*origin*"
} refused
test cellrow-extend-negative {a negative track extension, which would let tracks of two nets overlap, is refused} {
    refused {amret::cellrow_check [list cells $chain extend -1]} "*extend*"
} refused

# Contacts and drops of a row, placed outside Magic
proc rowAccess {parameters} {
    set p [amret::cellrow_check $parameters]
    lassign [amret::cellrowPlace $p] placed right
    return [amret::cellrowAccess $placed 0]
}

test cellrow-drops-apart {every drop of the chain sits on its own pin, 0.40 um or more from the next} {
    set access [rowAccess [list cells $chain]]
    set xs [lsort -real [lmap point $access {lindex $point 3}]]
    set closest 1e9
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        set closest [expr {min($closest, $right - $left)}]
    }
    list [llength $access] [expr {$closest >= 0.40 - 1e-9}]
} {9 1}

# Cell library read from another LEF
proc fromLef {name command pattern} {
    set amret::cellLef [file join $::root tests cases $name]
    set result [uplevel 1 [list refused $command $pattern]]
    set amret::cellLef ""
    return $result
}
proc lefAccess {name parameters} {
    set amret::cellLef [file join $::root tests cases $name]
    set failed [catch {rowAccess $parameters} result]
    set amret::cellLef ""
    return -code [expr {$failed ? "error" : "ok"}] $result
}

test cellrow-lef-other {a made-up cell is read from another LEF, and only from there} {
    set access [lefAccess cellrow_made_up.lef {cells {{b1 sky130_fd_sc_hd__nokit_buf {A a X x}}}}]
    list [lmap point $access {format "%s %.3f %.3f" [lindex $point 1] [lindex $point 3] [lindex $point 4]}] \
        [refused {amret::cellrow_check {cells {{b1 sky130_fd_sc_hd__nokit_buf {A a X x}}}}} "*no cell sky130_fd_sc_hd__nokit_buf*"]
} {{{A 0.745 1.100} {X 1.345 1.400}} refused}
test cellrow-drops-close {two pins 0.30 um apart cannot get drops 0.40 um apart} {
    refused {lefAccess cellrow_made_up.lef {cells {{c1 sky130_fd_sc_hd__nokit_close {A a B b}}}}} \
        "*no free place for a contact on pin B of c1*"
} refused
test cellrow-lef-no-size {a macro without a size is refused} {
    fromLef cellrow_garbled.lef {amret::cellrow_check {cells {{c1 sky130_fd_sc_hd__nokit_nosize {A a}}}}} \
        "*cell sky130_fd_sc_hd__nokit_nosize has no size*"
} refused
test cellrow-lef-no-end {a macro without its END line is refused} {
    fromLef cellrow_garbled.lef {amret::cellrow_check {cells {{c1 sky130_fd_sc_hd__nokit_noend {A a}}}}} \
        "*cell sky130_fd_sc_hd__nokit_noend has no end in the LEF*"
} refused
test cellrow-lef-no-li1 {a signal pin without local interconnect is refused} {
    fromLef cellrow_garbled.lef {amret::cellrow_check {cells {{c1 sky130_fd_sc_hd__nokit_metal {A a}}}}} \
        "*pin A of sky130_fd_sc_hd__nokit_metal has no li1 shape*"
} refused
test cellrow-lef-size-garbled {a size that is no number is refused} {
    fromLef cellrow_garbled.lef {amret::cellrow_check {cells {{c1 sky130_fd_sc_hd__nokit_badsize {A a}}}}} \
        "*sky130_fd_sc_hd__nokit_badsize*size*"
} refused
test cellrow-lef-rect-garbled {a pin rectangle that cannot be read is refused, not left out} {
    fromLef cellrow_garbled.lef {amret::cellrow_check {cells {{c1 sky130_fd_sc_hd__nokit_badrect {A a}}}}} \
        "*sky130_fd_sc_hd__nokit_badrect*"
} refused
test cellrow-lef-pin-end {a pin without its END line is refused, not left out} {
    fromLef cellrow_garbled.lef {amret::cellrow_check {cells {{c1 sky130_fd_sc_hd__nokit_pinend {Y y}}}}} \
        "*sky130_fd_sc_hd__nokit_pinend*"
} refused
test cellrow-lef-missing {a LEF that cannot be read is refused} {
    fromLef cellrow_nokit.lef {amret::cellrow_check {cells {{c1 sky130_fd_sc_hd__nokit_buf {A a X x}}}}} \
        "*cannot read the cell library's LEF at*cellrow_nokit.lef*"
} refused

cleanupTests
