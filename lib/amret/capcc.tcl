# Common-centroid MIM capacitor array

namespace eval amret {
    # MIM unit rules of the kit (capm.1, capm.3, capm.11, capm.2b)
    variable mimWidthMin 1.0
    variable mimPlateEnclosure 0.14
    variable mimMetal3Clearance 1.34

    # Wiring of the array
    variable capTrack 0.40
    variable capTrackGap 0.30
    variable capLowTrack 0.30
    variable capLowTrackGap 0.14
    variable capBus 0.40
    variable capBusGap 0.40
    variable capBusArea 0.24
    variable capExtension 0.45
}

proc amret::capcc_defaults {} {
    return {capacitors {} w 10 l 10 rows 0 columns 0 dummy VSS}
}

proc amret::netName {name what} {
    amret::require [regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name] \
        "$what '$name' is not a plain net name"
    return $name
}

proc amret::capcc_check {parameters} {
    variable mimWidthMin
    set p [amret::parameters capcc $parameters]
    foreach key {w l} {
        amret::number $key [dict get $p $key]
        amret::onGrid $key [dict get $p $key]
        amret::require [expr {[dict get $p $key] >= $mimWidthMin - 1e-9}] \
            "unit $key [dict get $p $key] um is under the cap_mim_m3_1 minimum of $mimWidthMin um"
    }
    foreach key {rows columns} {
        set value [dict get $p $key]
        amret::require [expr {[string is integer -strict $value] && $value >= 0}] \
            "$key must be a whole number, not '$value'"
    }
    amret::require [expr {([dict get $p rows] == 0) == ([dict get $p columns] == 0)}] \
        "give both rows and columns, or neither"
    amret::netName [dict get $p dummy] "dummy net"

    # Capacitors, their units and their plates
    set capacitors [dict get $p capacitors]
    amret::require [expr {[llength $capacitors] >= 2 && [llength $capacitors] % 2 == 0}] \
        "capcc needs a list of capacitors, each a name and its {units N nets {NET NET} bottom NET}"
    set total 0
    set odd {}
    set topNets {}
    set bottomNets {}
    dict for {name capacitor} $capacitors {
        amret::require [expr {[llength $capacitor] % 2 == 0}] "capacitor $name is not a list of keys and values"
        foreach key [dict keys $capacitor] {
            amret::require [expr {$key in {units nets bottom}}] "unknown key '$key' for capacitor $name"
        }
        foreach key {units nets bottom} {
            amret::require [dict exists $capacitor $key] "capacitor $name has no $key"
        }
        set units [dict get $capacitor units]
        amret::require [expr {[string is integer -strict $units] && $units > 0}] \
            "capacitor $name needs a whole number of units, not '$units'"
        incr total $units
        if {$units % 2} {
            lappend odd $name
        }
        set nets [dict get $capacitor nets]
        amret::require [expr {[llength $nets] == 2}] "capacitor $name needs two nets, not '$nets'"
        foreach net $nets {
            amret::netName $net "net of $name"
        }
        amret::require [expr {[lindex $nets 0] ne [lindex $nets 1]}] "capacitor $name has both plates on [lindex $nets 0]"
        set bottom [dict get $capacitor bottom]
        amret::require [expr {$bottom in $nets}] \
            "unknown net '$bottom' for the bottom plate of $name, expected one of [join $nets {, }]"
        set top [lindex $nets [expr {1 - [lsearch -exact $nets $bottom]}]]
        if {$top ni $topNets} {
            lappend topNets $top
        }
        if {$bottom ni $bottomNets} {
            lappend bottomNets $bottom
        }
    }

    # Put the dummy net last, so that its track runs furthest from the dummy tie
    set dummy [dict get $p dummy]
    set bottomNets [concat [lsearch -all -inline -not -exact $bottomNets $dummy] [list $dummy]]

    # Every net must sit on one kind of plate, because the two kinds leave on opposite edges
    foreach net $topNets {
        amret::require [expr {$net ni $bottomNets}] \
            "net $net is on a top plate and on a bottom plate or the dummies"
    }

    # Grid of the core
    if {[dict get $p rows] == 0} {
        lassign [amret::capccGrid $total [llength $odd]] rows columns
        dict set p rows $rows
        dict set p columns $columns
    }
    set rows [dict get $p rows]
    set columns [dict get $p columns]
    amret::require [expr {$total <= $rows * $columns}] \
        "$total units do not fit a core of $rows x $columns"
    if {[llength $odd]} {
        amret::require [expr {$rows % 2 && $columns % 2}] \
            "capacitor [lindex $odd 0] has an odd unit count, which needs a core with a centre unit (odd rows and columns), not $rows x $columns"
        amret::require [expr {[llength $odd] == 1}] \
            "capacitors [join $odd { and }] have odd unit counts, and only one can take the centre unit"
    }

    # Room for the wiring over and under each unit
    lassign [amret::capccSlots [dict get $p l] [llength $topNets] [llength $bottomNets]] fits
    amret::require $fits \
        "unit length [dict get $p l] um cannot carry [llength $topNets] top-plate and [llength $bottomNets] bottom-plate tracks"
    dict set p topNets $topNets
    dict set p bottomNets $bottomNets
    return $p
}

# Pick the core grid: least waste, then nearest to square
proc amret::capccGrid {total oddCount} {
    set best {}
    for {set rows 1} {$rows <= $total} {incr rows} {
        set columns [expr {($total + $rows - 1) / $rows}]
        if {$columns < $rows} break
        if {$oddCount && !($rows % 2 && $columns % 2)} continue
        set score [list [expr {$rows * $columns - $total}] [expr {$columns - $rows}]]
        if {$best eq "" || [lindex $score 0] < [lindex $best 0] ||
            ([lindex $score 0] == [lindex $best 0] && [lindex $score 1] < [lindex $best 1])} {
            set best [list {*}$score $rows $columns]
        }
    }
    if {$best eq "" && $oddCount} {
        set side [expr {int(ceil(sqrt($total)))}]
        if {$side % 2 == 0} {
            incr side
        }
        return [list $side $side]
    }
    return [lrange $best 2 3]
}

# Track heights inside a unit of length l, from its lower capm edge
#
# The top-plate slots are the dummy tie followed by one track for each
# top net, on metal4. The bottom-plate tracks run on metal2, the dummy
# net last, so that its via2 stays clear of the dummy tie's via3.
proc amret::capccSlots {l topCount bottomCount} {
    variable capTrack
    variable capTrackGap
    variable capLowTrack
    variable capLowTrackGap
    set fits 1
    set high {}
    set count [expr {$topCount + 1}]
    set pitch [expr {double($l) / $count}]
    if {$pitch < $capTrack + $capTrackGap || $pitch / 2.0 - $capTrack / 2.0 < 0.12} {
        set fits 0
    }
    for {set k 0} {$k < $count} {incr k} {
        lappend high [amret::snap [expr {($k + 0.5) * $pitch}]]
    }
    set low {}
    set pitch [expr {double($l) / $bottomCount}]
    if {$pitch < max($capLowTrack + $capLowTrackGap, 0.6)} {
        set fits 0
    }
    for {set k 0} {$k < $bottomCount} {incr k} {
        lappend low [amret::snap [expr {($k + 0.5) * $pitch}]]
    }
    if {[lindex $low end] - [lindex $high 0] < 0.6} {
        set fits 0
    }
    return [list $fits $high $low]
}

proc amret::snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# Place the capacitors on the core grid
#
# Positions pair up through the centre, so that every capacitor's
# centroid is the centre of the grid.  The pairs are then swapped until
# no swap spreads the units further, scored by the sum of 1/d^2 over
# every two units of one capacitor.  The result maps row,column to a
# capacitor name, or to "" for a dummy.
proc amret::capccPlace {capacitors rows columns} {
    set slots {}
    set centre {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set partner [list [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}]]
            set here [list $row $column]
            set index [expr {$row * $columns + $column}]
            set other [expr {[lindex $partner 0] * $columns + [lindex $partner 1]}]
            if {$index == $other} {
                set centre $here
            } elseif {$index < $other} {
                lappend slots [list $here $partner]
            }
        }
    }

    # Deal the pairs out in proportion along a serpentine, so that the start is already mixed
    set owed {}
    set odd ""
    dict for {name capacitor} $capacitors {
        set units [dict get $capacitor units]
        if {$units % 2} {
            set odd $name
        }
        dict set owed $name [expr {$units / 2}]
    }
    set pairs [tcl::mathop::+ {*}[dict values $owed]]
    set dealt [dict map {name count} $owed {expr {0}}]
    set order {}
    for {set k 0} {$k < [llength $slots]} {incr k} {
        lappend order $k
    }
    set order [lsort -command [list amret::slotOrder $slots] $order]
    set labels [lrepeat [llength $slots] ""]
    set step 0
    foreach k $order {
        set pick ""
        set lag 0
        dict for {name count} $owed {
            if {[dict get $dealt $name] >= $count} continue
            set behind [expr {double($count) * ($step + 1) / max($pairs, 1) - [dict get $dealt $name]}]
            if {$pick eq "" || $behind > $lag + 1e-12} {
                set pick $name
                set lag $behind
            }
        }
        if {$pick ne ""} {
            dict incr dealt $pick
        }
        lset labels $k $pick
        incr step
    }

    # Swap pairs while the spread improves
    set limit 200
    for {set pass 0} {$pass < $limit} {incr pass} {
        set improved 0
        for {set i 0} {$i < [llength $slots]} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $slots]} {incr j} {
                set first [lindex $labels $i]
                set second [lindex $labels $j]
                if {$first eq $second} continue
                set delta [expr {[amret::swapGain $slots $labels $i $j $first] +
                    [amret::swapGain $slots $labels $j $i $second]}]
                if {$delta < -1e-9} {
                    lset labels $i $second
                    lset labels $j $first
                    set improved 1
                }
            }
        }
        if {!$improved} break
    }
    amret::require [expr {$pass < $limit}] "capcc placement did not settle in $limit passes"

    set result {}
    foreach slot $slots label $labels {
        foreach position $slot {
            dict set result [join $position ,] $label
        }
    }
    if {$centre ne ""} {
        dict set result [join $centre ,] $odd
    }
    return $result
}

# Order the pair slots row by row, every other row right to left
proc amret::slotOrder {slots first second} {
    lassign [lindex $slots $first 0] rowA columnA
    lassign [lindex $slots $second 0] rowB columnB
    if {$rowA != $rowB} {
        return [expr {$rowA < $rowB ? -1 : 1}]
    }
    if {$rowA % 2} {
        return [expr {$columnA > $columnB ? -1 : 1}]
    }
    return [expr {$columnA < $columnB ? -1 : 1}]
}

# Change of the score when slot "from" gives its capacitor to slot "to"
proc amret::swapGain {slots labels from to name} {
    if {$name eq ""} {
        return 0.0
    }
    set gain 0.0
    foreach k [lsearch -all -exact $labels $name] {
        if {$k == $from} continue
        foreach v [lindex $slots $k] {
            foreach u [lindex $slots $to] {
                set gain [expr {$gain + [amret::repulsion $u $v]}]
            }
            foreach u [lindex $slots $from] {
                set gain [expr {$gain - [amret::repulsion $u $v]}]
            }
        }
    }
    lassign [lindex $slots $to] u v
    set gain [expr {$gain + [amret::repulsion $u $v]}]
    lassign [lindex $slots $from] u v
    return [expr {$gain - [amret::repulsion $u $v]}]
}

proc amret::repulsion {u v} {
    set dx [expr {[lindex $u 0] - [lindex $v 0]}]
    set dy [expr {[lindex $u 1] - [lindex $v 1]}]
    return [expr {1.0 / ($dx * $dx + $dy * $dy)}]
}

proc amret::capcc_draw {parameters} {
    variable mimPlateEnclosure
    variable mimMetal3Clearance
    variable capTrack
    variable capLowTrack
    variable capBus
    variable capBusGap
    variable capExtension
    set p [amret::capcc_check $parameters]
    set w [dict get $p w]
    set l [dict get $p l]
    set rows [dict get $p rows]
    set columns [dict get $p columns]
    set dummy [dict get $p dummy]
    set topNets [dict get $p topNets]
    set bottomNets [dict get $p bottomNets]
    set capacitors [dict get $p capacitors]
    set place [amret::capccPlace $capacitors $rows $columns]
    lassign [amret::capccSlots $l [llength $topNets] [llength $bottomNets]] fits high low

    # Pitch from the metal3 clearance to a neighbour's capm
    #
    # Each bottom plate runs out to the left by the extension that holds
    # its via2 and, on a dummy, the via3 of the top-plate tie.
    set enclosure $mimPlateEnclosure
    set extension $capExtension
    set pitchX [amret::snap [expr {$w + $mimMetal3Clearance + $extension + 0.01}]]
    set pitchY [amret::snap [expr {$l + $mimMetal3Clearance + $enclosure + 0.02}]]
    set lastRow [expr {$rows + 1}]
    set lastColumn [expr {$columns + 1}]
    set right [expr {$lastColumn * $pitchX + $w}]
    set leftBus [expr {-$mimMetal3Clearance - 0.01}]
    set rightBus [expr {$right + $mimMetal3Clearance + 0.01}]
    set busPitch [expr {$capBus + $capBusGap}]
    set trackHalf [expr {$capTrack / 2.0}]
    set lowHalf [expr {$capLowTrack / 2.0}]

    # Plates of every capacitor
    set plates {}
    dict for {name capacitor} $capacitors {
        set bottom [dict get $capacitor bottom]
        set nets [dict get $capacitor nets]
        set top [lindex $nets [expr {1 - [lsearch -exact $nets $bottom]}]]
        dict set plates $name [list $top $bottom]
    }

    # Keep each MIM contact 0.5 um inside its capm, or less on a narrow unit
    set inset [expr {min(0.5, floor(($w - 0.32) / 2.0 / 0.005) * 0.005)}]
    set tieEnd [expr {min($w - $inset, $inset + 2.0)}]

    # Units, with a bottom plate each and the top plate's contact
    set contacts {}
    for {set i 0} {$i <= $lastRow} {incr i} {
        for {set j 0} {$j <= $lastColumn} {incr j} {
            set x0 [expr {$j * $pitchX}]
            set y0 [expr {$i * $pitchY}]
            amret::rect metal3 [expr {$x0 - $extension}] [expr {$y0 - $enclosure}] \
                [expr {$x0 + $w + $enclosure}] [expr {$y0 + $l + $enclosure}]
            amret::rect mimcap $x0 $y0 [expr {$x0 + $w}] [expr {$y0 + $l}]
            set name ""
            if {$i > 0 && $i < $lastRow && $j > 0 && $j < $lastColumn} {
                set name [dict get $place [expr {$i - 1}],[expr {$j - 1}]]
            }
            if {$name eq ""} {
                set y [expr {$y0 + [lindex $high 0]}]
                lappend contacts \
                    [list metal4 [expr {$x0 - 0.405}] [expr {$y - $trackHalf}] [expr {$x0 + $tieEnd + 0.04}] [expr {$y + $trackHalf}]] \
                    [list mimcc [expr {$x0 + $inset}] [expr {$y - 0.16}] [expr {$x0 + $tieEnd}] [expr {$y + 0.16}]] \
                    [list via3 [expr {$x0 - 0.40}] [expr {$y - 0.16}] [expr {$x0 - 0.08}] [expr {$y + 0.16}]]
                set bottom $dummy
            } else {
                lassign [dict get $plates $name] top bottom
                set y [expr {$y0 + [lindex $high [expr {[lsearch -exact $topNets $top] + 1}]]}]
                lappend contacts [list mimcc [expr {$x0 + $inset}] [expr {$y - 0.16}] \
                    [expr {$x0 + $w - $inset}] [expr {$y + 0.16}]]
            }
            set y [expr {$y0 + [lindex $low [lsearch -exact $bottomNets $bottom]]}]
            lappend contacts [list via2 [expr {$x0 - 0.38}] [expr {$y - 0.14}] [expr {$x0 - 0.10}] [expr {$y + 0.14}]]
        }
    }

    # Top-plate tracks on metal4, out to their buses on the left
    set index 0
    set k 0
    foreach net $topNets {
        set x2 [expr {$leftBus - $k * $busPitch}]
        set x1 [expr {$x2 - $capBus}]
        set ys {}
        for {set i 1} {$i < $lastRow} {incr i} {
            set y [expr {$i * $pitchY + [lindex $high [expr {$k + 1}]]}]
            lappend ys $y
            amret::rect metal4 $x1 [expr {$y - $trackHalf}] [expr {$right + $enclosure}] [expr {$y + $trackHalf}]
            lappend contacts [list via3 [expr {$x1 + 0.04}] [expr {$y - 0.16}] [expr {$x2 - 0.04}] [expr {$y + 0.16}]]
        }
        amret::capccBus $net $x1 $x2 $ys [incr index]
        incr k
    }

    # Bottom-plate tracks on metal2, out to their buses on the right
    #
    # The dummy rows carry the dummy net's track alone.
    set k 0
    foreach net $bottomNets {
        set x1 [expr {$rightBus + $k * $busPitch}]
        set x2 [expr {$x1 + $capBus}]
        set ys {}
        for {set i 0} {$i <= $lastRow} {incr i} {
            if {($i == 0 || $i == $lastRow) && $net ne $dummy} continue
            set y [expr {$i * $pitchY + [lindex $low $k]}]
            lappend ys $y
            amret::rect metal2 [expr {-$extension}] [expr {$y - $lowHalf}] $x2 [expr {$y + $lowHalf}]
            lappend contacts [list via2 [expr {$x1 + 0.06}] [expr {$y - 0.14}] [expr {$x2 - 0.06}] [expr {$y + 0.14}]]
        }
        amret::capccBus $net $x1 $x2 $ys [incr index]
        incr k
    }

    # Contacts last, so that no later paint covers them
    foreach contact $contacts {
        amret::rect {*}$contact
    }
    return [list [expr {$leftBus - [llength $topNets] * $busPitch + $capBusGap}] \
        [expr {-$enclosure}] [expr {$rightBus + [llength $bottomNets] * $busPitch - $capBusGap}] \
        [expr {$lastRow * $pitchY + $l + $enclosure}]]
}

# Draw a port's bus on metal3 across its tracks and label it
proc amret::capccBus {net x1 x2 ys index} {
    lassign [amret::capccBusSpan $ys] y1 y2
    amret::rect metal3 $x1 $y1 $x2 $y2
    amret::pin $net $x1 $y1 $x2 $y2 metal3 $index
}

# Find the lower and upper edge of a bus over its tracks
#
# A bus over a single track, as on a one-row core, would be 0.40 um
# square and under the kit's minimum metal3 area (met3.6), so a short bus
# is lengthened about its middle to that area.
proc amret::capccBusSpan {ys} {
    variable capTrack
    variable capBus
    variable capBusArea
    amret::require [expr {[llength $ys] > 0}] "a bus needs at least one track"
    foreach y $ys {
        amret::number "track height" $y
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - $capTrack / 2.0}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + $capTrack / 2.0}]

    # Lengthen a short bus, keeping its edges on the grid
    set length [expr {ceil($capBusArea / $capBus / 0.005 - 1e-6) * 0.005}]
    set short [expr {$length - ($y2 - $y1)}]
    if {$short > 1e-9} {
        set y1 [expr {floor(($y1 - $short / 2.0) / 0.005 + 1e-6) * 0.005}]
        set y2 [expr {max($y2, $y1 + $length)}]
    }
    return [list $y1 $y2]
}
