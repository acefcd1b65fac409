# Row of kit standard cells with a routing channel

namespace eval amret {
    variable cellLibrary sky130_fd_sc_hd
    variable cellHeight 2.72
    variable cellTap sky130_fd_sc_hd__tapvpwrvgnd_1
    variable cellTapWidth 0.46

    # Channel above the row: metal1 tracks, metal2 drops from the pins
    variable channelTrack 0.26
    variable channelPitch 0.50
    variable channelStart 3.35
    variable channelGap 0.30
    variable dropPitch 0.40

    # Pin contacts stay clear of the power rails
    variable pinLow 0.55
    variable pinHigh 2.17

    # LEF read in place of the kit's when set, for tests
    variable cellLef ""
    variable macros {}
}

proc amret::cellrow_defaults {} {
    return {cells {} at {0 0} tapEvery 14.0 extend 1.0 reach {}}
}

proc amret::cellLibraryPath {} {
    variable cellLibrary
    global env
    set root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    return [file join $root sky130A libs.ref $cellLibrary]
}

# Read a macro's size and the local interconnect of its signal pins
#
# The kit's LEF is read once and kept.  The result holds the width and,
# for each signal pin, its rectangles on li1.
proc amret::macro {type} {
    variable macros
    variable cellLibrary
    variable cellLef
    set path $cellLef
    if {$path eq ""} {
        set path [file join [amret::cellLibraryPath] lef $cellLibrary.lef]
    }
    if {[dict exists $macros $path $type]} {
        return [dict get $macros $path $type]
    }
    amret::require [file readable $path] "cannot read the cell library's LEF at $path"
    set handle [open $path]
    set text [read $handle]
    close $handle
    set start [string first "MACRO $type\n" $text]
    amret::require [expr {$start >= 0}] "no cell $type in the cell library"
    set stop [string first "END $type\n" $text $start]
    amret::require [expr {$stop > $start}] "cell $type has no end in the LEF"
    set body [string range $text $start $stop]
    amret::require [regexp {SIZE (\S+) BY (\S+) ;} $body -> width height] "cell $type has no size"
    foreach value [list $width $height] {
        amret::require [expr {[string is double -strict $value] && $value > 0}] \
            "cell $type has a size of '$width' by '$height' um"
    }

    # Signal pins and their li1 rectangles
    set pins {}
    set declared [regexp -all -inline -line {^\s*PIN (\S+)\s*$} $body]
    set found [regexp -all -inline {PIN (\S+)\n(.*?)END \1\n} $body]
    amret::require [expr {[llength $declared] / 2 == [llength $found] / 3}] \
        "cell $type has a pin without its END line in the LEF"
    foreach {whole name block} $found {
        if {$name in {VGND VPWR VNB VPB}} continue
        set layer ""
        set rects {}
        foreach line [split $block \n] {
            set line [string trim $line]
            if {[regexp {^LAYER (\S+)} $line -> layer]} continue
            if {$layer ne "li1" || ![string match RECT* $line]} continue
            amret::require [regexp {^RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;$} $line -> x1 y1 x2 y2] \
                "pin $name of $type has a garbled shape '$line'"
            foreach value [list $x1 $y1 $x2 $y2] {
                amret::require [string is double -strict $value] "pin $name of $type has a garbled shape '$line'"
            }
            amret::require [expr {$x2 > $x1 && $y2 > $y1}] "pin $name of $type has an empty shape '$line'"
            lappend rects [list $x1 $y1 $x2 $y2]
        }
        amret::require [llength $rects] "pin $name of $type has no li1 shape"
        dict set pins $name $rects
    }
    set macro [dict create width $width height $height pins $pins]
    dict set macros $path $type $macro
    return $macro
}

proc amret::cellrow_check {parameters} {
    variable cellLibrary
    set p [amret::parameters cellrow $parameters]
    set cells [dict get $p cells]
    amret::require [llength $cells] "a cell row needs at least one cell"
    set names {}
    set nets {}
    foreach cell $cells {
        amret::require [expr {[llength $cell] == 3}] \
            "each cell is a name, a type and its pins with their nets, not '$cell'"
        lassign $cell name type pins
        amret::require [regexp {^[A-Za-z0-9_]+$} $name] "cell name '$name' is not a plain word"
        amret::require [expr {$name ni $names}] "cell name $name is used twice"
        lappend names $name
        amret::require [string match ${cellLibrary}__* $type] "cell $type is not of $cellLibrary"
        set macro [amret::macro $type]
        amret::require [expr {[llength $pins] % 2 == 0}] "pins of $name must be pin and net pairs, not '$pins'"
        foreach pin [dict keys [dict get $macro pins]] {
            amret::require [dict exists $pins $pin] "pin $pin of $name has no net"
        }
        set given {}
        foreach {pin net} $pins {
            amret::require [dict exists $macro pins $pin] "$type has no pin $pin"
            amret::require [expr {$pin ni $given}] "pin $pin of $name is given twice"
            lappend given $pin
            amret::netName $net "net of $name/$pin"
            lappend nets $net
        }
    }
    foreach key {tapEvery extend} {
        amret::number $key [dict get $p $key]
    }
    amret::require [expr {[dict get $p tapEvery] >= 2.0}] "taps must be at least 2 um apart"
    amret::require [expr {[dict get $p extend] >= 0.3}] \
        "tracks must extend at least 0.3 um past their last drop, not [dict get $p extend] um"
    set at [dict get $p at]
    amret::require [expr {[llength $at] == 2}] "row origin must be two numbers, not '$at'"
    foreach value $at {
        amret::number "row origin" $value
    }
    set reach [dict get $p reach]
    amret::require [expr {[llength $reach] % 2 == 0}] "reach must be nets, each with its x, not '$reach'"
    foreach {net x} $reach {
        amret::netName $net "net to reach"
        amret::require [expr {$net in $nets}] "no pin of the row is on $net, the net to reach"
        amret::number "x to reach for $net" $x
    }
    return $p
}

# Place the cells and their taps, left to right from the origin
#
# The result holds the placed cells, each with its name, type, x and pins,
# and the row's right end.
proc amret::cellrowPlace {p} {
    variable cellTap
    variable cellTapWidth
    lassign [dict get $p at] x0
    set x $x0
    set lastTap {}
    set placed {}
    set taps 0
    set tapEvery [dict get $p tapEvery]
    foreach cell [dict get $p cells] {
        lassign $cell name type pins
        set width [dict get [amret::macro $type] width]

        # Put a tap before a cell that would end too far from the last one
        if {$lastTap eq "" || $x + $width - $lastTap > $tapEvery} {
            lappend placed [list tap[incr taps] $cellTap $x {}]
            set lastTap [expr {$x + $cellTapWidth / 2.0}]
            set x [expr {$x + $cellTapWidth}]
        }
        lappend placed [list $name $type $x $pins]
        set x [expr {$x + $width}]
    }
    lappend placed [list tap[incr taps] $cellTap $x {}]
    set x [expr {$x + $cellTapWidth}]
    return [list $placed $x]
}

# Box of the placed row, without drawing anything
proc amret::cellrow_extent {parameters} {
    variable cellHeight
    set p [amret::cellrow_check $parameters]
    lassign [dict get $p at] x0 y0
    lassign [amret::cellrowPlace $p] placed right
    return [list $x0 $y0 $right [expr {$y0 + $cellHeight}]]
}

# Choose where each pin is contacted
#
# Each pin gets one contact on its li1, with a metal2 drop straight up to
# the channel, so that every drop needs its own x, at least one drop pitch
# from the next.  Pins are taken in the order of the left end of their
# reach and given the leftmost x that is still free.
proc amret::cellrowAccess {placed y0} {
    variable dropPitch
    variable pinLow
    variable pinHigh
    set candidates {}
    foreach cell $placed {
        lassign $cell name type x pins
        dict for {pin net} $pins {
            set spans {}
            foreach rect [dict get [amret::macro $type] pins $pin] {
                lassign $rect x1 y1 x2 y2
                set low [expr {max($y1 + 0.085, $pinLow)}]
                set high [expr {min($y2 - 0.085, $pinHigh)}]
                if {$x2 - $x1 < 0.17 - 1e-9 || $high < $low - 1e-9} continue
                lappend spans [list [expr {$x + $x1 + 0.085}] [expr {$x + $x2 - 0.085}] [expr {($low + $high) / 2.0}]]
            }
            amret::require [llength $spans] "pin $pin of $name has no place for a contact"
            set left [tcl::mathfunc::min {*}[lmap span $spans {lindex $span 0}]]
            lappend candidates [list $left $name $pin $net $spans]
        }
    }

    set access {}
    set last -1e9
    foreach candidate [lsort -real -index 0 $candidates] {
        lassign $candidate left name pin net spans
        set best {}
        foreach span $spans {
            lassign $span x1 x2 y
            set x [amret::snap [expr {max($x1, $last + $dropPitch)}]]
            if {$x < $x1 - 1e-9} {
                set x [expr {$x + 0.005}]
            }
            if {$x > $x2 + 1e-9} continue
            if {$best eq "" || $x < [lindex $best 0]} {
                set best [list $x [amret::snap [expr {$y0 + $y}]]]
            }
        }
        amret::require [llength $best] "no free place for a contact on pin $pin of $name"
        lappend access [list $name $pin $net {*}$best]
        set last [lindex $best 0]
    }
    return $access
}

# Draw the row and its channel
#
# The result holds the row's box, the y of its rails and, for each net,
# its channel track as {y x1 x2}.
proc amret::cellrow_draw {parameters} {
    variable cellHeight
    variable channelTrack
    variable channelPitch
    variable channelStart
    variable channelGap
    set p [amret::cellrow_check $parameters]
    lassign [dict get $p at] x0 y0
    lassign [amret::cellrowPlace $p] placed right

    # Place every cell, origin on its lower left corner
    set views [file join [amret::cellLibraryPath] mag]
    if {$views ni [path search]} {
        path search [concat [path search] [list $views]]
    }
    foreach cell $placed {
        lassign $cell name type x
        box values 0 0 0 0
        getcell $type child 0 0 parent [expr {round($x / 0.005)}] [expr {round($y0 / 0.005)}]
        identify $name
    }

    # Share tracks between nets whose spans do not meet, leftmost first
    set access [amret::cellrowAccess $placed $y0]
    set spans {}
    foreach point $access {
        lassign $point name pin net x
        set x1 [amret::snap [expr {$x - [dict get $p extend]}]]
        set x2 [amret::snap [expr {$x + [dict get $p extend]}]]
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] u1 u2
            set x1 [expr {min($x1, $u1)}]
            set x2 [expr {max($x2, $u2)}]
        }
        dict set spans $net [list $x1 $x2]
    }
    dict for {net x} [dict get $p reach] {
        set x1 [amret::snap [expr {$x - 0.3}]]
        set x2 [amret::snap [expr {$x + 0.3}]]
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] u1 u2
            set x1 [expr {min($x1, $u1)}]
            set x2 [expr {max($x2, $u2)}]
        }
        dict set spans $net [list $x1 $x2]
    }
    set ends {}
    set tracks {}
    foreach entry [lsort -real -index 0 [lmap {net span} $spans {list [lindex $span 0] $net}]] {
        lassign $entry x1 net
        set x2 [lindex [dict get $spans $net] 1]
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] + $channelGap > $x1} {
            incr index
        }
        if {$index == [llength $ends]} {
            lappend ends $x2
        } else {
            lset ends $index $x2
        }
        set y [amret::snap [expr {$y0 + $channelStart + $index * $channelPitch}]]
        dict set tracks $net [list $y $x1 $x2]
        amret::rect metal1 $x1 [expr {$y - $channelTrack / 2.0}] $x2 [expr {$y + $channelTrack / 2.0}]
    }

    # Contact each pin and drop to its track
    foreach point $access {
        lassign $point name pin net x y
        set top [lindex [dict get $tracks $net] 0]
        amret::rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        amret::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        amret::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        amret::rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$top + 0.16}]
        amret::rect via1 [expr {$x - 0.13}] [expr {$top - 0.13}] [expr {$x + 0.13}] [expr {$top + 0.13}]
        amret::rect metal1 [expr {$x - 0.16}] [expr {$top - 0.13}] [expr {$x + 0.16}] [expr {$top + 0.13}]
    }
    set rows [list [expr {$y0}] [expr {$y0 + $cellHeight}]]
    return [dict create box [list $x0 $y0 $right [expr {$y0 + $cellHeight}]] rails $rows tracks $tracks \
        access $access placed $placed]
}
