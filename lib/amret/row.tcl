# Device rows, matched pairs and current mirrors

namespace eval amret {
    # Metal2 tracks beside a row
    variable trackWidth 0.32
    variable trackPitch 0.60
    variable sourceWidth 1.0

    # Gate pad above the diffusion, as offsets from its top edge
    variable padBottom 0.22
    variable padTop 0.55
}

# Row of unit fingers
#
# A unit is two fingers around one drain strip, with a source strip on
# each side, so neighbouring units share their source.  A dummy finger at
# each end has gate, source and drain on the source net.
#
# Every source strip has its own metal1 drop to a wide metal2 source track,
# the track furthest from the row.  A shared local interconnect bus would
# give the middle units a source some mV above the outer ones and upset the
# ratios.

proc amret::row_defaults {} {
    return {type nfet_01v8 w 1 l 0.5 units {A} gates {A G} drains {A D} source "" tie 1 flip 0
        shorted 0 at {0 0} ring 0.41 clearance 0.30}
}

proc amret::row_check {parameters} {
    set p [amret::parameters row $parameters]
    set type [dict get $p type]
    amret::require [expr {$type in {nfet_01v8 pfet_01v8}}] \
        "unknown device '$type', expected nfet_01v8 or pfet_01v8"
    foreach key {w l ring clearance} {
        amret::number $key [dict get $p $key]
        amret::onGrid $key [dict get $p $key]
    }
    amret::checkDevice $type [dict get $p w] [dict get $p l] "row finger"
    amret::checkRing [dict get $p ring] [dict get $p clearance]
    foreach key {tie flip shorted} {
        amret::require [expr {[dict get $p $key] in {0 1}}] "$key must be 0 or 1, not '[dict get $p $key]'"
    }
    set at [dict get $p at]
    amret::require [expr {[llength $at] == 2}] "row origin must be two numbers, not '$at'"
    foreach value $at {
        amret::number "row origin" $value
    }

    # Source net, the ring's by default
    if {[dict get $p source] eq ""} {
        dict set p source [dict get {nfet_01v8 VSS pfet_01v8 VDD} $type]
    }
    set source [amret::netName [dict get $p source] "source net"]

    # Units and the nets of each label
    set units [dict get $p units]
    amret::require [expr {[llength $units] >= 1}] "a row needs at least one unit"
    foreach key {gates drains} {
        amret::require [expr {[llength [dict get $p $key]] % 2 == 0}] \
            "$key must be a list of labels and nets, not '[dict get $p $key]'"
    }
    foreach label [lsort -unique $units] {
        amret::require [regexp {^[A-Za-z0-9_]+$} $label] "unit label '$label' is not a plain word"
        foreach key {gates drains} {
            amret::require [dict exists [dict get $p $key] $label] "unit $label has no net in $key"
            amret::netName [dict get $p $key $label] "$key net of $label"
        }
        if {[dict get $p shorted]} {
            amret::require [expr {[dict get $p drains $label] eq $source}] \
                "unit $label of a shorted row has its drain on [dict get $p drains $label], not on the source net $source"
        } else {
            amret::require [expr {[dict get $p drains $label] ne $source}] \
                "unit $label has its drain on the source net $source"
        }
    }
    return $p
}

# Work out the row's shapes in its own frame
#
# The diffusion runs from y = 0 to w, drains and source go down to tracks
# below it and gates up to pads above it.  The result holds the shapes,
# the box that the ring must enclose and the tracks.
proc amret::rowShapes {p} {
    variable contact
    variable diffEnclosure
    variable trackWidth
    variable trackPitch
    variable sourceWidth
    variable padBottom
    variable padTop
    set w [dict get $p w]
    set l [dict get $p l]
    set units [dict get $p units]
    set gates [dict get $p gates]
    set drains [dict get $p drains]
    set source [dict get $p source]
    set tie [dict get $p tie]
    set half [expr {$contact / 2.0}]

    # Pitch of the strips, widened for short fingers so that pads keep apart
    set gap [expr {max(0.06, (0.37 - $l) / 2.0)}]
    set pitch [expr {$contact + 2 * $gap + $l}]
    set cut [expr {max(0.085, $l / 2.0 - 0.05)}]
    set padHalf [expr {max($l / 2.0, $cut + 0.05)}]

    # Strip roles: outer strips for the dummies, then source and drain in turn
    set strips [list outer source]
    foreach label $units {
        lappend strips $label source
    }
    lappend strips outer
    set last [expr {[llength $strips] - 1}]

    # Nets on the gate side: one shared gate is a bus on local interconnect
    set gateNets [lsort -unique [lmap label $units {dict get $gates $label}]]
    set shared [expr {[llength $gateNets] == 1}]
    set diode [expr {$shared && $gateNets in [lmap label $units {dict get $drains $label}]}]

    # Tracks: drains below the row, then the source furthest out
    set below {}
    foreach label $units {
        set net [dict get $drains $label]
        if {$net ni $below && $net ne $source} {
            lappend below $net
        }
    }
    set above [expr {$diode ? {} : $gateNets}]
    set trackY {}
    set index 0
    foreach net $below {
        dict set trackY below $net [expr {-0.72 - $index * $trackPitch}]
        incr index
    }
    set sourceY [expr {-0.72 - ($index - 1) * $trackPitch - $trackWidth / 2.0 - 0.28 - $sourceWidth / 2.0}]
    dict set trackY below $source $sourceY
    set index 0
    foreach net $above {
        dict set trackY above $net [expr {$w + $padTop + 0.30 + $index * $trackPitch}]
        incr index
    }

    set shapes {}
    set left [expr {-$half - $diffEnclosure}]
    set right [expr {$last * $pitch + $half + $diffEnclosure}]
    set diffLayer [dict get {nfet_01v8 ndiff pfet_01v8 pdiff} [dict get $p type]]
    set contactLayer [dict get {nfet_01v8 ndiffc pfet_01v8 pdiffc} [dict get $p type]]
    lappend shapes [list $diffLayer $left 0 $right $w]

    # Strips: contact and local interconnect, then the way to each net
    set vias {}
    for {set k 0} {$k <= $last} {incr k} {
        set x [expr {$k * $pitch}]
        set role [lindex $strips $k]
        lappend shapes [list $contactLayer [expr {$x - $half}] $diffEnclosure \
            [expr {$x + $half}] [expr {$w - $diffEnclosure}]]
        set liLow [expr {$diffEnclosure - 0.08}]
        set liHigh [expr {$w - $diffEnclosure + 0.08}]
        if {$role eq "outer"} {
            set liHigh [expr {$w + $padTop}]
        }
        if {$role in {outer source}} {
            set net $source
        } else {
            set net [dict get $drains $role]
        }
        lappend shapes [list locali [expr {$x - $half}] $liLow [expr {$x + $half}] $liHigh]

        # Strip down to its track on metal1, and up to the gate bus for a diode
        set y [dict get $trackY below $net]
        set top $w
        if {$diode && $net eq [lindex $gateNets 0]} {
            set top [expr {$w + $padTop - 0.02}]
            lappend vias [list viali [expr {$x - 0.085}] [expr {$w + 0.30}] [expr {$x + 0.085}] [expr {$w + 0.47}]]
        }
        lappend shapes [list metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] $top]
        lappend vias [list viali [expr {$x - 0.085}] $diffEnclosure [expr {$x + 0.085}] [expr {$w - $diffEnclosure}]]
        lappend vias [list via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]]
    }
    # Fingers: gate, pad and contact, then the pad's net
    set fingers [expr {$last}]
    set realLeft {}
    set realRight {}
    for {set k 0} {$k < $fingers} {incr k} {
        set gate [expr {$k * $pitch + $half + $gap}]
        set center [expr {$gate + $l / 2.0}]
        set padLow [expr {$w + $padBottom}]
        set padHigh [expr {$w + $padTop}]
        lappend shapes [list poly $gate -0.13 [expr {$gate + $l}] $padLow]
        lappend shapes [list poly [expr {$center - $padHalf}] $padLow [expr {$center + $padHalf}] $padHigh]
        lappend shapes [list polycont [expr {$center - $cut}] [expr {$w + 0.30}] \
            [expr {$center + $cut}] [expr {$w + 0.47}]]
        lappend shapes [list locali [expr {$center - $cut}] $padLow [expr {$center + $cut}] $padHigh]

        # Tie each dummy's pad to its outer strip
        if {$k == 0} {
            lappend shapes [list locali -$half $padLow [expr {$center + $cut}] $padHigh]
            continue
        }
        if {$k == $fingers - 1} {
            lappend shapes [list locali [expr {$center - $cut}] $padLow [expr {$last * $pitch + $half}] $padHigh]
            continue
        }
        if {$realLeft eq ""} {
            set realLeft [expr {$center - $cut}]
        }
        set realRight [expr {$center + $cut}]
        if {$shared} continue

        # Separate gates: each pad up to its own track
        set label [lindex $units [expr {($k - 1) / 2}]]
        set y [dict get $trackY above [dict get $gates $label]]
        lassign [amret::gateStub $center $w $y] metal contacts
        lappend shapes $metal
        lappend vias {*}$contacts
    }

    # Shared gate: one bus across the pads, and one way up unless a diode feeds it
    if {$shared} {
        lappend shapes [list locali $realLeft [expr {$w + $padBottom}] $realRight [expr {$w + $padTop}]]
        if {!$diode} {
            set middle [expr {[llength $units] / 2}]
            set center [expr {(2 * $middle + 1) * $pitch + $half + $gap + $l / 2.0}]
            set y [dict get $trackY above [lindex $gateNets 0]]
            lassign [amret::gateStub $center $w $y] metal contacts
            lappend shapes $metal
            lappend vias {*}$contacts
        }
    }

    # Tracks along the whole row
    set tracks {}
    foreach side {below above} {
        if {![dict exists $trackY $side]} continue
        dict for {net y} [dict get $trackY $side] {
            set width [expr {$net eq $source && $side eq "below" ? $sourceWidth : $trackWidth}]
            lappend shapes [list metal2 $left [expr {$y - $width / 2.0}] $right [expr {$y + $width / 2.0}]]
            lappend tracks [list $side $net $y]
        }
    }

    # Box for the ring
    set box {}
    foreach shape [concat $shapes $vias] {
        set box [amret::union $box [lrange $shape 1 4]]
    }
    return [dict create shapes [concat $shapes $vias] box $box tracks $tracks \
        left $left right $right sourceY $sourceY]
}

# Metal1 from a gate pad at x up to its track at y, with both contacts
proc amret::gateStub {x w y} {
    set metal [list metal1 [expr {$x - 0.16}] [expr {$w + 0.24}] [expr {$x + 0.16}] [expr {$y + 0.16}]]
    set contacts [list \
        [list viali [expr {$x - 0.085}] [expr {$w + 0.30}] [expr {$x + 0.085}] [expr {$w + 0.47}]] \
        [list via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]]]
    return [list $metal $contacts]
}

# Map a point of the row's frame into the cell
proc amret::rowPlace {p x y} {
    lassign [dict get $p at] x0 y0
    if {[dict get $p flip]} {
        return [list [expr {$x0 + $x}] [expr {$y0 - $y}]]
    }
    return [list [expr {$x0 + $x}] [expr {$y0 + $y}]]
}

proc amret::rowBox {p box} {
    lassign $box x1 y1 x2 y2
    lassign [amret::rowPlace $p $x1 $y1] u1 v1
    lassign [amret::rowPlace $p $x2 $y2] u2 v2
    return [list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]]
}

# Outer box of a row's ring, without drawing anything
proc amret::row_extent {parameters} {
    set p [amret::row_check $parameters]
    set row [amret::rowShapes $p]
    set box [amret::rowBox $p [dict get $row box]]
    return [amret::grow $box [expr {[dict get $p clearance] + [dict get $p ring]}]]
}

# Draw the row inside its ring
#
# The result holds the ring's outer box and, for each track, its side,
# net, centre y and x span in the cell.
proc amret::row_draw {parameters} {
    set p [amret::row_check $parameters]
    set row [amret::rowShapes $p]
    foreach shape [dict get $row shapes] {
        lassign $shape layer x1 y1 x2 y2
        amret::rect $layer {*}[amret::rowBox $p [list $x1 $y1 $x2 $y2]]
    }

    # Ring of the device's own kind, with the source bus run into it
    set clearance [dict get $p clearance]
    set box [amret::rowBox $p [dict get $row box]]
    set kind [dict get {nfet_01v8 p pfet_01v8 n} [dict get $p type]]
    set outer [amret::guard_draw [dict create kind $kind around $box \
        width [dict get $p ring] clearance $clearance]]

    # Run the source track over both sides of the ring and tie it there
    if {[dict get $p tie]} {
        variable sourceWidth
        set ring [dict get $p ring]
        lassign [dict get $row box] x1 - x2
        set y [dict get $row sourceY]
        set outerLeft [expr {$x1 - $clearance - $ring}]
        set outerRight [expr {$x2 + $clearance + $ring}]
        set ends [list [expr {$x1 - $clearance - $ring / 2.0}] [expr {$x2 + $clearance + $ring / 2.0}]]
        set shapes [list [list metal2 $outerLeft [expr {$y - $sourceWidth / 2.0}] $outerRight [expr {$y + $sourceWidth / 2.0}]]]
        foreach x $ends {
            lappend shapes [list metal1 [expr {$x - 0.16}] [expr {$y - 0.45}] [expr {$x + 0.16}] [expr {$y + 0.45}]]
            lappend shapes [list viali [expr {$x - 0.085}] [expr {$y - 0.39}] [expr {$x + 0.085}] [expr {$y + 0.39}]]
            lappend shapes [list via1 [expr {$x - 0.13}] [expr {$y - 0.39}] [expr {$x + 0.13}] [expr {$y + 0.39}]]
        }
        foreach shape $shapes {
            lassign $shape layer x1 y1 x2 y2
            amret::rect $layer {*}[amret::rowBox $p [list $x1 $y1 $x2 $y2]]
        }
    }

    set tracks {}
    foreach track [dict get $row tracks] {
        lassign $track side net y
        lassign [amret::rowPlace $p [dict get $row left] $y] x1 yc
        lassign [amret::rowPlace $p [dict get $row right] $y] x2
        lappend tracks [list $side $net $yc $x1 $x2]
    }
    return [dict create ring $outer tracks $tracks]
}

# Label a track as a port at its middle
#
# The label is short, so that the port of an extracted netlist sits at the
# middle of the row and the resistance of the track splits evenly.
proc amret::trackPin {tracks side net index} {
    variable trackWidth
    lassign [amret::track $tracks $side $net] y x1 x2
    set middle [expr {($x1 + $x2) / 2.0}]
    amret::pin $net [amret::snap [expr {$middle - 0.5}]] [expr {$y - $trackWidth / 2.0}] \
        [amret::snap [expr {$middle + 0.5}]] [expr {$y + $trackWidth / 2.0}] metal2 $index
}

# Find a track's centre y and span
proc amret::track {tracks side net} {
    foreach track $tracks {
        lassign $track trackSide trackNet y x1 x2
        if {$trackSide eq $side && $trackNet eq $net} {
            return [list $y $x1 $x2]
        }
    }
    error "amret: no $side track for net $net"
}

# Matched pair
#
# Two devices of equal size, their units interleaved in the given pattern
# of A and B, on a common source.

proc amret::pair_defaults {} {
    return {type nfet_01v8 w 1 l 0.5 pattern ABBA ga GA gb GB da DA db DB source "" tie 1 flip 0
        at {0 0} ring 0.41 clearance 0.30}
}

proc amret::pair_check {parameters} {
    set p [amret::parameters pair $parameters]
    set pattern [dict get $p pattern]
    amret::require [regexp {^[AB]+$} $pattern] \
        "unknown pair pattern '$pattern', expected a string of A and B such as ABBA"
    set countA [regexp -all A $pattern]
    set countB [regexp -all B $pattern]
    amret::require [expr {$countA == $countB}] \
        "pair pattern '$pattern' has $countA units of A and $countB of B, which do not match"

    # Refuse a pattern whose two devices do not share a centroid
    set units [split $pattern ""]
    set centroidA [expr {[tcl::mathop::+ {*}[lsearch -all -exact $units A]] / double($countA)}]
    set centroidB [expr {[tcl::mathop::+ {*}[lsearch -all -exact $units B]] / double($countB)}]
    amret::require [expr {abs($centroidA - $centroidB) < 1e-9}] \
        [format "pair pattern '%s' has the centroid of A at unit %g and of B at unit %g (counted from 0 at the left), which must coincide" \
            $pattern $centroidA $centroidB]

    amret::require [expr {[dict get $p da] ne [dict get $p db]}] "the pair's two drains are one net"
    set row [amret::pairRow $p]
    amret::row_check $row
    return $p
}

proc amret::pairRow {p} {
    set row [dict filter $p key type w l source tie flip at ring clearance]
    dict set row units [split [dict get $p pattern] ""]
    dict set row gates [list A [dict get $p ga] B [dict get $p gb]]
    dict set row drains [list A [dict get $p da] B [dict get $p db]]
    return $row
}

proc amret::pair_draw {parameters} {
    set p [amret::pair_check $parameters]
    return [amret::row_draw [amret::pairRow $p]]
}

proc amret::pair_extent {parameters} {
    return [amret::row_extent [amret::pairRow [amret::pair_check $parameters]]]
}

# Current mirror
#
# One diode-connected reference and its outputs, at whole ratios of units,
# placed about the centre of one row.

proc amret::mirror_defaults {} {
    return {type nfet_01v8 w 1 l 1 reference REF ratios {REF 1 OUT 2} pattern {} source "" flip 0
        at {0 0} ring 0.41 clearance 0.30}
}

proc amret::mirror_check {parameters} {
    set p [amret::parameters mirror $parameters]
    set ratios [dict get $p ratios]
    amret::require [expr {[llength $ratios] >= 4 && [llength $ratios] % 2 == 0}] \
        "mirror ratios must name the reference and at least one output, each with its units, not '$ratios'"
    set reference [dict get $p reference]
    amret::require [dict exists $ratios $reference] "the reference $reference has no ratio"
    set odd {}
    dict for {net count} $ratios {
        amret::netName $net "mirror net"
        amret::require [expr {[string is integer -strict $count] && $count >= 1}] \
            "the ratio of $net must be a whole number of units, not '$count'"
        if {$count % 2} {
            lappend odd $net
        }
    }
    amret::require [expr {[llength $odd] <= 1}] \
        "a row cannot centre [join $odd { and }], because each has an odd number of units"

    # A given pattern must hold each net's units about the centre
    set pattern [dict get $p pattern]
    if {[llength $pattern]} {
        set total [tcl::mathop::+ {*}[dict values $ratios]]
        amret::require [expr {[llength $pattern] == $total}] \
            "mirror pattern has [llength $pattern] units, the ratios $total"
        dict for {net count} $ratios {
            set places [lsearch -all -exact $pattern $net]
            amret::require [expr {[llength $places] == $count}] \
                "mirror pattern holds [llength $places] units of $net, its ratio $count"
            set sum [tcl::mathop::+ {*}$places]
            amret::require [expr {2 * $sum == $count * ($total - 1)}] \
                "mirror pattern does not centre $net"
        }
    }
    amret::row_check [amret::mirrorRow $p]
    return $p
}

# Place the units from the centre out
#
# The odd net takes the centre, then the reference and the outputs in turn
# take one place on each side, until each has its units.
proc amret::mirrorPattern {ratios reference} {
    set total [tcl::mathop::+ {*}[dict values $ratios]]
    set slots [lrepeat $total ""]
    set left [expr {($total - 1) / 2}]
    set right [expr {$total / 2}]
    set remaining $ratios
    dict for {net count} $ratios {
        if {$count % 2} {
            lset slots $left $net
            dict incr remaining $net -1
            incr left -1
            incr right
        }
    }
    set order [concat [list $reference] [lsearch -all -inline -not -exact [dict keys $ratios] $reference]]
    while {$left >= 0} {
        set placed 0
        foreach net $order {
            if {[dict get $remaining $net] == 0} continue
            lset slots $left $net
            lset slots $right $net
            dict incr remaining $net -2
            incr left -1
            incr right
            incr placed
        }
        amret::require $placed "mirror ratios leave places that no net can fill"
    }
    return $slots
}

proc amret::mirrorRow {p} {
    set row [dict filter $p key type w l source flip at ring clearance]
    set pattern [dict get $p pattern]
    if {![llength $pattern]} {
        set pattern [amret::mirrorPattern [dict get $p ratios] [dict get $p reference]]
    }
    dict set row units $pattern
    set gates {}
    set drains {}
    foreach net [dict keys [dict get $p ratios]] {
        lappend gates $net [dict get $p reference]
        lappend drains $net $net
    }
    dict set row gates $gates
    dict set row drains $drains
    return $row
}

proc amret::mirror_draw {parameters} {
    set p [amret::mirror_check $parameters]
    return [amret::row_draw [amret::mirrorRow $p]]
}

proc amret::mirror_extent {parameters} {
    return [amret::row_extent [amret::mirrorRow [amret::mirror_check $parameters]]]
}

# MOS capacitor row
#
# Each unit is two fingers whose gate is the capacitor's net and whose
# source and drain sit on the rail with the body.  An nfet row needs its
# net above the threshold to give its full capacitance.

proc amret::moscap_defaults {} {
    return {type nfet_01v8 w 4 l 4 units {C 1} rail "" flip 0 at {0 0} ring 0.41 clearance 0.30}
}

proc amret::moscap_check {parameters} {
    set p [amret::parameters moscap $parameters]
    set units [dict get $p units]
    amret::require [expr {[llength $units] >= 2 && [llength $units] % 2 == 0}] \
        "moscap units must name each net with its count of units, not '$units'"
    set type [dict get $p type]
    amret::require [expr {$type in {nfet_01v8 pfet_01v8}}] \
        "unknown device '$type', expected nfet_01v8 or pfet_01v8"
    set ringNet [dict get {nfet_01v8 VSS pfet_01v8 VDD} $type]
    set rail [dict get $p rail]
    if {$rail eq ""} {
        set rail $ringNet
    }

    # The row ties its source track to the ring, so another rail would be shorted to the body
    amret::require [expr {$rail eq $ringNet}] \
        "the rail of a $type capacitor must be $ringNet, which its ring ties, not $rail"
    set nets {}
    foreach {net count} $units {
        amret::netName $net "moscap net"
        amret::require [expr {$net ni $nets}] "moscap net $net is given twice"
        amret::require [expr {$net ne $rail}] "moscap net $net is the rail, which would short the capacitor"
        lappend nets $net
        amret::require [expr {[string is integer -strict $count] && $count >= 1}] \
            "the units of $net must be a whole number of 1 or more, not '$count'"
    }
    amret::row_check [amret::moscapRow $p]
    return $p
}

proc amret::moscapRow {p} {
    set type [dict get $p type]
    set rail [dict get $p rail]
    if {$rail eq ""} {
        set rail [dict get {nfet_01v8 VSS pfet_01v8 VDD} $type]
    }
    set row [dict filter $p key type w l flip at ring clearance]
    dict set row source $rail
    dict set row shorted 1
    set labels {}
    set gates {}
    set drains {}
    dict for {net count} [dict get $p units] {
        lappend labels {*}[lrepeat $count $net]
        lappend gates $net $net
        lappend drains $net $rail
    }
    dict set row units $labels
    dict set row gates $gates
    dict set row drains $drains
    return $row
}

proc amret::moscap_draw {parameters} {
    set p [amret::moscap_check $parameters]
    return [amret::row_draw [amret::moscapRow $p]]
}

proc amret::moscap_extent {parameters} {
    return [amret::row_extent [amret::moscapRow [amret::moscap_check $parameters]]]
}
