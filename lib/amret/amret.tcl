# AMRET layout generators

package provide amret 0.1

namespace eval amret {
    # Kit limits of the thin-oxide devices
    variable device {
        nfet_01v8 {wmin 0.42 lmin 0.15}
        pfet_01v8 {wmin 0.42 lmin 0.15}
    }

    # Tap ring limits
    variable ringWidthMin 0.29
    variable ringClearanceMin 0.30

    # Contact geometry shared by the generators
    variable contact 0.17
    variable contactGate 0.06
    variable diffEnclosure 0.06
    variable islandGap 0.32
    variable wire 0.23
    variable wireGap 0.14
}

# Paint and box helpers

proc amret::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [amret::um $x1] [amret::um $y1] [amret::um $x2] [amret::um $y2]
    magic::paint $layer
}

proc amret::um {value} {
    return [format %.3fum $value]
}

proc amret::grow {box by} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]]
}

proc amret::union {args} {
    set result {}
    foreach box $args {
        if {$box eq ""} continue
        if {$result eq ""} {
            set result $box
            continue
        }
        lassign $result x1 y1 x2 y2
        lassign $box u1 v1 u2 v2
        set result [list [expr {min($x1, $u1)}] [expr {min($y1, $v1)}] \
            [expr {max($x2, $u2)}] [expr {max($y2, $v2)}]]
    }
    return $result
}

# Run Magic's DRC on the edit cell and print each rule broken
#
# The result is the number of places that drc listall gives and the count
# that drc list gives, because the first can miss what the second counts.
# The full style is used, because the fast one leaves out rules such as the
# via3 spacing under a stacked MIM plate (cap2m.8).
proc amret::drcErrors {} {
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set listed 0
    foreach {why boxes} [drc listall why] {
        puts "drc: $why ([llength $boxes] places, first [lindex $boxes 0])"
        incr listed [llength $boxes]
    }
    return [list $listed [drc list count total]]
}

# Parameter checks shared by the generators

proc amret::require {condition message} {
    if {!$condition} {
        error "amret: $message"
    }
}

proc amret::number {name value} {
    amret::require [string is double -strict $value] "$name must be a number, not '$value'"
    return $value
}

# Merge parameters over a generator's defaults, refusing unknown keys
proc amret::parameters {generator parameters} {
    set defaults [amret::${generator}_defaults]
    foreach key [dict keys $parameters] {
        amret::require [dict exists $defaults $key] "unknown $generator parameter '$key'"
    }
    return [dict merge $defaults $parameters]
}

proc amret::checkDevice {type w l what} {
    variable device
    amret::require [dict exists $device $type] "unknown device '$type' for $what"
    set wmin [dict get $device $type wmin]
    set lmin [dict get $device $type lmin]
    amret::require [expr {$w >= $wmin - 1e-9}] \
        "$what width $w um is under the $type minimum of $wmin um"
    amret::require [expr {$l >= $lmin - 1e-9}] \
        "$what length $l um is under the $type minimum of $lmin um"
}

proc amret::onGrid {name value} {
    set steps [expr {$value / 0.005}]
    amret::require [expr {abs($steps - round($steps)) < 1e-6}] \
        "$name $value um is off the 0.005 um grid"
}

# Transmission gate

proc amret::tgate_defaults {} {
    return {wn 0.84 wp 1.68 l 0.15 fingers 1 dummies both ring 0.41 clearance 0.30}
}

proc amret::tgate_check {parameters} {
    set p [amret::parameters tgate $parameters]
    foreach key {wn wp l ring clearance} {
        amret::number $key [dict get $p $key]
        amret::onGrid $key [dict get $p $key]
    }
    set sides {A B both none}
    amret::require [expr {[dict get $p dummies] in $sides}] \
        "unknown dummy side '[dict get $p dummies]', expected one of [join $sides {, }]"
    amret::checkDevice nfet_01v8 [dict get $p wn] [dict get $p l] "tgate nfet"
    amret::checkDevice pfet_01v8 [dict get $p wp] [dict get $p l] "tgate pfet"
    set fingers [dict get $p fingers]
    amret::require [expr {[string is integer -strict $fingers] && $fingers >= 1}] \
        "fingers must be a whole number of at least 1, not '$fingers'"
    if {$fingers > 1} {
        foreach {key type} {wn nfet_01v8 wp pfet_01v8} {
            set width [expr {[dict get $p $key] / double($fingers)}]
            amret::require [expr {$width >= 0.42 - 1e-9}] \
                "tgate $type split into $fingers fingers of $width um, narrower than 0.42 um"
            amret::onGrid "$type finger width" $width
        }
    }
    if {[dict get $p dummies] ne "none"} {
        foreach {key type} {wn nfet_01v8 wp pfet_01v8} {
            set half [expr {[dict get $p $key] / 2.0}]
            amret::require [expr {$half >= 0.42 - 1e-9}] \
                "tgate $type dummy of $half um is narrower than 0.42 um"
            amret::onGrid "$type dummy width" $half
        }
    }
    amret::checkRing [dict get $p ring] [dict get $p clearance]
    return $p
}

# Draw one row of the gate
#
# In its own frame every diffusion island ends at y = w, with the A and B
# buses below and every gate pad above.  The pfet row is the same frame
# mirrored and moved up, so that the gate pads of both rows face each other
# and the clock wiring stays between the rows, away from A and B.
# The result gives, for each wire, the y range of its via in the cell.

proc amret::tgateRow {diff w l fingers dummies lines shift flip} {
    variable contact
    variable contactGate
    variable diffEnclosure
    variable islandGap
    set step [expr {$contact + 2 * $contactGate + $l}]
    set length [expr {2 * $diffEnclosure + $contact + $step}]
    set mainLength [expr {2 * $diffEnclosure + $contact + $fingers * $step}]
    set half [expr {$w / 2.0}]
    lassign [dict get {ndiff {ndiff ndiffc} pdiff {pdiff pdiffc}} $diff] diffLayer contactLayer

    # Place the islands
    set islands [list [list 0 [expr {$w / double($fingers)}] $fingers main]]
    if {$dummies in {A both}} {
        lappend islands [list [expr {-$length - $islandGap}] $half 1 A]
    }
    if {$dummies in {B both}} {
        lappend islands [list [expr {$mainLength + $islandGap}] $half 1 B]
    }

    # Drop the B bus below the A bus where the fingers interleave the stripes
    set busBottom -0.40
    set bBus $busBottom
    if {$fingers > 1} {
        set bBus [expr {$busBottom - 2 * $contact}]
    }
    set padBottom [expr {$w + 0.25}]
    set padTop [expr {$padBottom + $contact}]
    set dummyBus [expr {$padTop + 0.17}]
    set shapes {}
    set stripes {A {} B {}}
    set dummyPads {}
    foreach island $islands {
        lassign $island x0 width count role
        set bottom [expr {$w - $width}]
        set left [expr {$x0 + $diffEnclosure}]
        lappend shapes [list $diffLayer $x0 $bottom \
            [expr {$left + $contact + $count * $step + $diffEnclosure}] $w]

        # Contacts and their stripes down to the buses
        for {set index 0} {$index <= $count} {incr index} {
            set x [expr {$left + $index * $step}]
            switch -- $role {
                A - B {set net $role}
                default {set net [expr {$index % 2 ? "B" : "A"}]}
            }
            set low [expr {$net eq "B" ? $bBus : $busBottom}]
            lappend shapes [list $contactLayer $x [expr {$bottom + $diffEnclosure}] \
                [expr {$x + $contact}] [expr {$w - $diffEnclosure}]]
            lappend shapes [list locali $x $low [expr {$x + $contact}] [expr {$w + 0.02}]]
            dict lappend stripes $net $x
        }

        # Gate fingers, joined above the island by one poly pad
        set padHalf [expr {max(0.165, $l / 2.0)}]
        set centers {}
        for {set index 0} {$index < $count} {incr index} {
            set gate [expr {$left + $index * $step + $contact + $contactGate}]
            lappend shapes [list poly $gate [expr {$bottom - 0.13}] [expr {$gate + $l}] [expr {$w + 0.13}]]
            lappend centers [expr {$gate + $l / 2.0}]
        }
        set pad [list [expr {[lindex $centers 0] - $padHalf}] [expr {[lindex $centers end] + $padHalf}]]
        lappend shapes [list poly {*}[lindex $pad 0] [expr {$w + 0.13}] [lindex $pad 1] [expr {$padTop + 0.08}]]
        foreach center $centers {
            lappend shapes [list polycont [expr {$center - 0.085}] $padBottom \
                [expr {$center + 0.085}] $padTop]
        }
        if {$role eq "main"} {
            set mainPad $pad
        } else {
            lappend shapes [list locali {*}[lindex $pad 0] $padBottom [lindex $pad 1] \
                [expr {$dummyBus + $contact}]]
            lappend dummyPads {*}$pad
        }
    }

    # Run each bus out to its wire and drop a via there
    #
    # Where the fingers interleave the stripes, the A bus runs on metal1 over
    # a via on each A stripe, so that it crosses the B stripes.
    set buses [list A [dict get $stripes A] $busBottom $contact \
        B [dict get $stripes B] $bBus $contact gate $mainPad $padBottom 0]
    if {[llength $dummyPads]} {
        lappend buses dummy $dummyPads $dummyBus 0
    }
    set vias {}
    foreach {net xs y width} $buses {
        set low [tcl::mathfunc::min {*}$xs]
        set high [expr {[tcl::mathfunc::max {*}$xs] + $width}]
        set metal [expr {$net eq "A" && $fingers > 1}]
        foreach line [dict get $lines $net] {
            set low [expr {min($low, [lindex $line 0])}]
            set high [expr {max($high, [lindex $line 1])}]
            if {!$metal} {
                lappend shapes [list viali [expr {[lindex $line 0] + 0.03}] $y \
                    [expr {[lindex $line 1] - 0.03}] [expr {$y + $contact}]]
            }
        }
        if {$metal} {
            foreach x $xs {
                lappend shapes [list viali $x $y [expr {$x + $contact}] [expr {$y + $contact}]]
            }
            lappend shapes [list metal1 $low [expr {$y - 0.03}] [expr {$high + 0.06}] \
                [expr {$y + $contact + 0.03}]]
        } else {
            lappend shapes [list locali $low $y $high [expr {$y + $contact}]]
        }
        dict set vias $net [list $y [expr {$y + $contact}]]
    }

    # Paint in the cell's frame
    set bound {}
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        if {$flip} {
            lassign [list [expr {$shift - $y2}] [expr {$shift - $y1}]] y1 y2
        }
        amret::rect $layer $x1 $y1 $x2 $y2
        set bound [amret::union $bound [list $x1 $y1 $x2 $y2]]
    }
    if {$flip} {
        dict for {net range} $vias {
            lassign $range y1 y2
            dict set vias $net [list [expr {$shift - $y2}] [expr {$shift - $y1}]]
        }
    }
    dict set vias bound $bound
    return $vias
}

proc amret::tgate_draw {parameters} {
    variable contact
    variable contactGate
    variable diffEnclosure
    variable islandGap
    variable wire
    variable wireGap
    set p [amret::tgate_check $parameters]

    # Place the signal wires outside the dummy islands
    #
    # They sit where the dummies would be on a side without them too, so
    # that no side runs beside a clock wire.
    set l [dict get $p l]
    set fingers [dict get $p fingers]
    set step [expr {$contact + 2 * $contactGate + $l}]
    set length [expr {2 * $diffEnclosure + $contact + $step}]
    set mainLength [expr {2 * $diffEnclosure + $contact + $fingers * $step}]
    set pitch [expr {$length + $islandGap}]
    set aLine [list [expr {-$pitch - 0.07 - $wire}] [expr {-$pitch - 0.07}]]
    set bEdge [expr {$mainLength + $islandGap + $length + 0.07}]
    set bLine [list $bEdge [expr {$bEdge + $wire}]]

    # Place each clock as a pair of wires, interleaved about the main gates
    #
    # Magic couples a wire to stripes several um away, and a side that sees
    # more of one clock than the other keeps charge that no dummy cancels.
    # Each clock has one wire either side, and grounded shields outside the
    # bundle take the coupling of the outer wires.
    set center [expr {$mainLength / 2.0}]
    set inner [expr {$wireGap / 2.0}]
    set outer [expr {$inner + $wire + $wireGap}]
    set ckLine [list [expr {$center - $outer - $wire}] [expr {$center - $outer}]]
    set ckPair [list [expr {$center + $inner}] [expr {$center + $inner + $wire}]]
    set ckbLine [list [expr {$center - $inner - $wire}] [expr {$center - $inner}]]
    set ckbPair [list [expr {$center + $outer}] [expr {$center + $outer + $wire}]]

    # Draw the nfet row inside its substrate ring
    set nVias [amret::tgateRow ndiff [dict get $p wn] $l $fingers [dict get $p dummies] \
        [dict create A [list $aLine] B [list $bLine] gate [list $ckLine $ckPair] \
            dummy [list $ckbLine $ckbPair]] 0 0]
    set nBox [amret::grow [dict get $nVias bound] 0.06]
    set ring [dict get $p ring]
    set clearance [dict get $p clearance]
    set nRing [amret::guard_draw [dict create kind p around $nBox width $ring clearance $clearance]]

    # Draw the pfet row mirrored above it, inside its well ring
    #
    # The gap holds the well ring, its 0.18 um of well and 0.27 um from the
    # well to the substrate ring.
    set wp [dict get $p wp]
    set pGap [expr {$clearance + $ring + 0.18 + 0.27}]
    set shift [expr {[lindex $nRing 3] + $pGap + $wp + 0.25 + 2 * $contact + 0.17 + 0.06}]
    set pVias [amret::tgateRow pdiff $wp $l $fingers [dict get $p dummies] \
        [dict create A [list $aLine] B [list $bLine] gate [list $ckbLine $ckbPair] \
            dummy [list $ckLine $ckPair]] $shift 1]
    set pBox [amret::grow [dict get $pVias bound] 0.06]
    set pRing [amret::guard_draw [dict create kind n around $pBox width $ring clearance $clearance]]

    # Join the rows with the vertical wires
    set middle [expr {([lindex $nRing 3] + [lindex $pRing 1]) / 2.0}]
    set index 1
    set spans {}
    foreach {name line nNet pNet} [list A $aLine A A B $bLine B B \
            CK $ckLine gate dummy "" $ckPair gate dummy \
            CKB $ckbLine dummy gate "" $ckbPair dummy gate] {
        set ys [list [expr {$middle - 0.1}] [expr {$middle + 0.1}]]
        foreach vias [list $nVias $pVias] net [list $nNet $pNet] {
            if {[dict exists $vias $net]} {
                lappend ys {*}[dict get $vias $net]
            }
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.06}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.06}]
        lassign $line x1 x2
        amret::rect metal1 $x1 $y1 $x2 $y2

        # Label the port where the wire crosses between the rings
        if {$name ne ""} {
            dict set spans $name [list $y1 $y2]
            amret::pin $name $x1 [expr {$middle - 0.1}] $x2 [expr {$middle + 0.1}] metal1 $index
            incr index
        }
    }

    # Shield the clock bundle from both sides, tied to the substrate ring
    set reach [expr {$outer + $wire + $wireGap}]
    set ys {}
    foreach name {CK CKB} {
        lappend ys {*}[dict get $spans $name]
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    set ringMiddle [expr {[lindex $nRing 3] - $ring / 2.0}]
    foreach x [list [expr {$center - $reach - $wire}] [expr {$center + $reach}]] {
        amret::rect metal1 $x $y1 [expr {$x + $wire}] $y2
        amret::rect viali [expr {$x + 0.03}] [expr {$ringMiddle - 0.085}] \
            [expr {$x + $wire - 0.03}] [expr {$ringMiddle + 0.085}]
    }

    amret::ringPort VDD $pRing top $ring $index
    amret::ringPort VSS $nRing bottom $ring [incr index]
    return [amret::union $nRing $pRing]
}

proc amret::pin {name x1 y1 x2 y2 layer index} {
    box values [amret::um $x1] [amret::um $y1] [amret::um $x2] [amret::um $y2]
    magic::label $name c $layer
    port make $index
}

# Put a metal strap with vias on one edge of a ring and label it

proc amret::ringPort {name outer edge width index} {
    lassign $outer x1 y1 x2 y2
    if {$edge eq "bottom"} {
        set center [expr {$y1 + $width / 2.0}]
    } else {
        set center [expr {$y2 - $width / 2.0}]
    }
    amret::rect viali [expr {$x1 + 0.1}] [expr {$center - 0.085}] \
        [expr {$x2 - 0.1}] [expr {$center + 0.085}]
    amret::rect metal1 [expr {$x1 + 0.04}] [expr {$center - 0.115}] \
        [expr {$x2 - 0.04}] [expr {$center + 0.115}]
    amret::pin $name [expr {$x1 + 0.04}] [expr {$center - 0.115}] \
        [expr {$x2 - 0.04}] [expr {$center + 0.115}] metal1 $index
}

# Guard ring

# Read the bounding box of everything in the edit cell, in um
proc amret::cellBox {} {
    set saved [lindex [units] 0]
    units internal
    select top cell
    set box [box values]
    select clear
    units $saved
    set scale [cif scale out]
    set result {}
    foreach value $box {
        lappend result [expr {round($value * $scale / 0.005) * 0.005}]
    }
    lassign $result x1 y1 x2 y2
    amret::require [expr {$x2 > $x1 && $y2 > $y1}] "guard found nothing in the edit cell to surround"
    return $result
}

proc amret::guard_defaults {} {
    return {kind p around {0 0 1 1} width 0.41 clearance 0.30}
}

proc amret::checkRing {width clearance} {
    variable ringWidthMin
    variable ringClearanceMin
    amret::require [expr {$width >= $ringWidthMin - 1e-9}] \
        "ring width $width um is under the minimum of $ringWidthMin um"
    amret::require [expr {$clearance >= $ringClearanceMin - 1e-9}] \
        "ring clearance $clearance um is under the minimum of $ringClearanceMin um"
}

proc amret::guard_check {parameters} {
    set p [amret::parameters guard $parameters]
    set kinds {p n}
    amret::require [expr {[dict get $p kind] in $kinds}] \
        "unknown ring kind '[dict get $p kind]', expected p (substrate, VSS) or n (well, VDD)"
    foreach key {width clearance} {
        amret::number $key [dict get $p $key]
        amret::onGrid $key [dict get $p $key]
    }
    amret::checkRing [dict get $p width] [dict get $p clearance]
    set around [dict get $p around]
    if {$around eq "cell"} {
        return $p
    }
    amret::require [expr {[llength $around] == 4}] \
        "guard needs a box of four numbers or the word cell to surround, not '$around'"
    foreach value $around {
        amret::number "box corner" $value
    }
    lassign $around x1 y1 x2 y2
    amret::require [expr {$x2 > $x1 && $y2 > $y1}] "guard box '$around' is empty"
    return $p
}

proc amret::guard_draw {parameters} {
    variable contact
    set p [amret::guard_check $parameters]
    if {[dict get $p around] eq "cell"} {
        dict set p around [amret::cellBox]
    }
    set width [dict get $p width]
    set inner [amret::grow [dict get $p around] [dict get $p clearance]]
    set outer [amret::grow $inner $width]
    lassign [dict get {p {psubdiff psubdiffcont} n {nsubdiff nsubdiffcont}} [dict get $p kind]] \
        tapLayer contactLayer

    # Well under the whole ring and its contents
    if {[dict get $p kind] eq "n"} {
        amret::rect nwell {*}[amret::grow $outer 0.18]
    }

    # Tap, contacts and local interconnect on each side
    lassign $outer x1 y1 x2 y2
    lassign $inner u1 v1 u2 v2
    set margin [expr {($width - $contact) / 2.0}]
    set end [expr {max($margin, 0.12)}]

    # Keep the side contacts apart from the corners, which licon.7 needs
    # for a ring narrower than 0.41 um
    foreach side [list [list $x1 $y1 $x2 $v1] [list $x1 $v2 $x2 $y2]] {
        lassign $side s1 t1 s2 t2
        amret::rect $tapLayer {*}$side
        amret::rect locali {*}$side
        amret::rect $contactLayer [expr {$s1 + $end}] [expr {$t1 + $margin}] \
            [expr {$s2 - $end}] [expr {$t2 - $margin}]
    }
    foreach side [list [list $x1 $y1 $u1 $y2] [list $u2 $y1 $x2 $y2]] {
        lassign $side s1 t1 s2 t2
        amret::rect $tapLayer {*}$side
        amret::rect locali {*}$side
        amret::rect $contactLayer [expr {$s1 + $margin}] [expr {$v1 - $margin + 2 * $contact}] \
            [expr {$s2 - $margin}] [expr {$v2 + $margin - 2 * $contact}]
    }
    return $outer
}

# Single device with labelled terminals, for the ring test cells

proc amret::device_draw {type w l} {
    variable contact
    variable contactGate
    variable diffEnclosure
    amret::checkDevice $type $w $l "device"
    lassign [dict get {nfet_01v8 {ndiff ndiffc} pfet_01v8 {pdiff pdiffc}} $type] diffLayer contactLayer
    set left $diffEnclosure
    set gate [expr {$left + $contact + $contactGate}]
    set right [expr {$gate + $l + $contactGate}]
    set length [expr {$right + $contact + $diffEnclosure}]

    # Diffusion, gate and pad
    amret::rect $diffLayer 0 0 $length $w
    amret::rect poly $gate -0.57 [expr {$gate + $l}] [expr {$w + 0.13}]
    set center [expr {$gate + $l / 2.0}]
    set padHalf [expr {max(0.165, $l / 2.0)}]
    amret::rect poly [expr {$center - $padHalf}] -0.90 [expr {$center + $padHalf}] -0.57
    amret::rect polycont [expr {$center - 0.085}] -0.82 [expr {$center + 0.085}] -0.65
    amret::rect locali [expr {$center - $padHalf}] -0.82 [expr {$center + $padHalf}] -0.65
    amret::rect viali [expr {$center - 0.085}] -0.82 [expr {$center + 0.085}] -0.65
    amret::rect metal1 [expr {$center - 0.115}] -0.96 [expr {$center + 0.115}] -0.59
    amret::pin G [expr {$center - 0.115}] -0.96 [expr {$center + 0.115}] -0.59 metal1 2

    # Source and drain contacts up to metal
    foreach {x name index} [list $left D 1 $right S 3] {
        set top [expr {$w - $diffEnclosure}]
        amret::rect $contactLayer $x $diffEnclosure [expr {$x + $contact}] $top
        amret::rect locali $x [expr {$diffEnclosure - 0.08}] [expr {$x + $contact}] [expr {$top + 0.08}]
        amret::rect viali $x $diffEnclosure [expr {$x + $contact}] $top
        amret::rect metal1 [expr {$x - 0.03}] 0 [expr {$x + $contact + 0.03}] $w
        amret::pin $name [expr {$x - 0.03}] 0 [expr {$x + $contact + 0.03}] $w metal1 $index
    }
    return [list [expr {min(0, $center - $padHalf)}] -0.96 $length [expr {$w + 0.13}]]
}

# Ring test cell: one device inside one ring

proc amret::ringcell_draw {kind type w l} {
    amret::device_draw $type $w $l
    set outer [amret::guard_draw [dict create kind $kind around cell]]
    set supply [dict get {p VSS n VDD} $kind]
    amret::ringPort $supply $outer bottom [dict get [amret::guard_defaults] width] 4
    return $outer
}

# Capacitor array
source [file join [file dirname [info script]] capcc.tcl]

# Rows, pairs and mirrors
source [file join [file dirname [info script]] row.tcl]

# Rows of kit standard cells
source [file join [file dirname [info script]] cellrow.tcl]
