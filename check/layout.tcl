# Layout check of the built cells

namespace eval layoutcheck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join $root build check]
    variable passed 0
    variable failed 0

    # Dummy width tolerance, relative to half the main device
    variable widthTolerance 0.01

    # Centroid tolerance, in pitches along each axis
    variable centroidTolerance 0.1

    # Largest coordinate taken as real in a GDS stream, in m
    variable streamReach 0.1

    # Magic types read from the flattened cell
    variable tapTypes {
        nfet {psubdiff psubdiffcont}
        pfet {nsubdiff nsubdiffcont}
    }
    variable tapNames {nfet p+ pfet n+}
    variable mimTypes {mimcap mimcapcontact}
    variable gatePattern {mos|^npd$|^npass$|^ppu$|sonos}
    variable diffPattern {^(mv)?[np]diffc?$}
}

# Count results
#
# Every finding is one failed line, and every check that ends without
# a finding counts once as passed.

proc layoutcheck::fail {text} {
    variable failed
    incr failed
    puts "FAIL $text"
    flush stdout
}

proc layoutcheck::pass {} {
    variable passed
    incr passed
}

proc layoutcheck::note {text} {
    puts $text
    flush stdout
}

proc layoutcheck::readFile {path} {
    set handle [open $path]
    try {
        return [read $handle]
    } finally {
        close $handle
    }
}

proc layoutcheck::um {value} {
    variable scale
    return [format %.3f [expr {$value * $scale}]]
}

proc layoutcheck::at {x y} {
    return "([um $x], [um $y]) um"
}

# Keep Magic's messages out of the report
#
# Magic prints through the Tcl standard channels, so a channel transform
# collects its output while a command runs.  The text goes to the log.

namespace eval layoutcheck::capture {
    variable text ""
}

proc layoutcheck::capture::transform {command handle args} {
    variable text
    switch -- $command {
        initialize {return {initialize finalize write flush}}
        write {
            append text [lindex $args 0]
            return ""
        }
        default {return ""}
    }
}

proc layoutcheck::quietly {log body} {
    set capture::text ""
    chan push stdout layoutcheck::capture::transform
    chan push stderr layoutcheck::capture::transform
    set code [catch {uplevel 1 $body} result options]
    chan pop stderr
    chan pop stdout
    set handle [open $log a]
    puts -nonewline $handle $capture::text
    close $handle
    if {$code} {
        return -options $options $result
    }
    return $capture::text
}

# Read the declaration table

proc layoutcheck::readDeclarations {path} {
    if {![file readable $path]} {
        error "cannot read declarations $path: no such file"
    }
    if {[catch {source $path} message]} {
        error "cannot read declarations $path: $message"
    }
    if {![info exists cells] || [catch {dict size $cells}]} {
        error "cannot read declarations $path: it sets no dict named cells"
    }
    dict for {cell entry} $cells {
        if {[catch {dict size $entry}]} {
            error "declaration of $cell is no dict: '$entry'"
        }
        dict for {key value} $entry {
            switch -- $key {
                dummies {
                    foreach side $value {
                        if {$side ni {A B}} {
                            error "declaration of $cell names side '$side', expected A or B"
                        }
                    }
                    if {[llength [lsort -unique $value]] != [llength $value]} {
                        error "declaration of $cell repeats a side in '$value'"
                    }
                }
                array {
                    if {[catch {dict size $value}] || [lsort [dict keys $value]] ne {columns rows}} {
                        error "declaration of $cell needs an array of rows and columns, not '$value'"
                    }
                    dict for {axis count} $value {
                        if {![string is integer -strict $count] || $count < 1} {
                            error "declaration of $cell has $axis '$count', expected a whole number"
                        }
                    }
                }
                rows - fingers {
                    if {![string is integer -strict $value] || $value < 1} {
                        error "declaration of $cell has $key '$value', expected a whole number of 1 or more"
                    }
                }
                default {
                    error "declaration of $cell has unknown key '$key'"
                }
            }
        }
        if {[dict exists $entry fingers] && ![dict exists $entry dummies]} {
            error "declaration of $cell gives fingers but no dummy sides"
        }
    }
    return $cells
}

# Scan the GDS record framing
#
# This runs before Magic reads the file, because Magic can crash on a
# corrupt stream instead of reporting it.  The result is empty for a
# sound stream, or the reason it is not.

namespace eval layoutcheck {
    # Record type, name and data type (0 none, 1 bits, 2 int2, 3 int4, 5 real8, 6 text)
    variable records {
        0 {HEADER 2} 1 {BGNLIB 2} 2 {LIBNAME 6} 3 {UNITS 5} 4 {ENDLIB 0}
        5 {BGNSTR 2} 6 {STRNAME 6} 7 {ENDSTR 0} 8 {BOUNDARY 0} 9 {PATH 0}
        10 {SREF 0} 11 {AREF 0} 12 {TEXT 0} 13 {LAYER 2} 14 {DATATYPE 2}
        15 {WIDTH 3} 16 {XY 3} 17 {ENDEL 0} 18 {SNAME 6} 19 {COLROW 2}
        20 {TEXTNODE 0} 21 {NODE 0} 22 {TEXTTYPE 2} 23 {PRESENTATION 1}
        25 {STRING 6} 26 {STRANS 1} 27 {MAG 5} 28 {ANGLE 5} 31 {REFLIBS 6}
        32 {FONTS 6} 33 {PATHTYPE 2} 34 {GENERATIONS 2} 35 {ATTRTABLE 6}
        36 {STYPTABLE 6} 37 {STRTYPE 2} 38 {ELFLAGS 1} 39 {ELKEY 3}
        42 {NODETYPE 2} 43 {PROPATTR 2} 44 {PROPVALUE 6} 45 {BOX 0}
        46 {BOXTYPE 2} 47 {PLEX 3} 48 {BGNEXTN 3} 49 {ENDEXTN 3}
        50 {TAPENUM 2} 51 {TAPECODE 2} 52 {STRCLASS 1} 54 {FORMAT 2}
        55 {MASK 6} 56 {ENDMASKS 0} 57 {LIBDIRSIZE 2} 58 {SRFNAME 6}
        59 {LIBSECUR 2}
    }
    variable elements {BOUNDARY PATH SREF AREF TEXT NODE BOX}
    variable libraryRecords {LIBNAME REFLIBS FONTS ATTRTABLE GENERATIONS FORMAT MASK
        ENDMASKS UNITS LIBDIRSIZE SRFNAME LIBSECUR}
}

proc layoutcheck::real8 {bytes} {
    binary scan $bytes cucu7 first mantissaBytes
    set mantissa 0
    foreach byte $mantissaBytes {
        set mantissa [expr {$mantissa * 256 + $byte}]
    }
    set value [expr {$mantissa / 2.0**56 * 16.0**(($first & 0x7f) - 64)}]
    return [expr {$first & 0x80 ? -$value : $value}]
}

proc layoutcheck::scanGds {path} {
    variable records
    variable elements
    variable libraryRecords
    variable streamReach
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    set size [string length $data]
    set offset 0
    set state start
    set meters 0
    set element ""
    while {$offset < $size} {
        if {$state eq "done"} {
            if {[string trim [string range $data $offset end] \0] ne ""} {
                return "data after ENDLIB at byte $offset"
            }
            break
        }
        if {$offset + 4 > $size} {
            return "record header cut off at byte $offset"
        }
        binary scan $data @${offset}Sucucu length type dataType
        if {$length < 4 || $length % 2} {
            return "record length $length at byte $offset"
        }
        if {$offset + $length > $size} {
            return "record at byte $offset runs past the end of the file"
        }
        if {![dict exists $records $type]} {
            return "unknown record type $type at byte $offset"
        }
        lassign [dict get $records $type] name expected
        if {$dataType != $expected} {
            return "$name record with data type $dataType at byte $offset"
        }
        set body [expr {$length - 4}]
        set step [dict get {0 0 1 2 2 2 3 4 5 8 6 1} $expected]
        if {($expected == 0 && $body != 0) || ($expected != 0 && ($body == 0 || $body % $step))} {
            return "$name record of $body data bytes at byte $offset"
        }

        # Follow the nesting of library, structure and element
        switch -- $state {
            start {
                if {$name ne "HEADER"} {
                    return "the stream starts with $name, not HEADER"
                }
                set state header
            }
            header {
                if {$name ne "BGNLIB"} {
                    return "HEADER is followed by $name, not BGNLIB"
                }
                set state library
            }
            library {
                if {$name eq "BGNSTR"} {
                    if {$meters <= 0} {
                        return "structure before a valid UNITS record at byte $offset"
                    }
                    set state structure
                } elseif {$name eq "ENDLIB"} {
                    set state done
                } elseif {$name eq "UNITS"} {
                    set meters [real8 [string range $data [expr {$offset + 12}] [expr {$offset + 19}]]]
                    if {!($meters > 1e-12 && $meters < 1e-3)} {
                        return "database unit of $meters m at byte $offset"
                    }
                } elseif {$name ni $libraryRecords} {
                    return "$name record outside a structure at byte $offset"
                }
            }
            structure {
                if {$name in $elements} {
                    set element $name
                    set state element
                } elseif {$name eq "ENDSTR"} {
                    set state library
                } elseif {$name ni {STRNAME STRCLASS}} {
                    return "$name record in a structure outside an element at byte $offset"
                }
            }
            element {
                if {$name eq "ENDEL"} {
                    set state structure
                } elseif {$name in $elements || $name in {BGNSTR ENDSTR ENDLIB HEADER BGNLIB}} {
                    return "$element element not closed before $name at byte $offset"
                } elseif {$name eq "XY"} {
                    binary scan $data @[expr {$offset + 4}]I[expr {$body / 4}] values
                    foreach value $values {
                        if {abs($value) * $meters > $streamReach} {
                            return "coordinate $value out of reach at byte $offset"
                        }
                    }
                    if {$element eq "BOUNDARY" && ([llength $values] < 8 ||
                            [lrange $values 0 1] ne [lrange $values end-1 end])} {
                        return "open boundary at byte $offset"
                    }
                }
            }
        }
        incr offset $length
    }
    if {$state ne "done"} {
        return "the stream ends at byte $size without ENDLIB"
    }
    return ""
}

# Read the paint and labels of a saved cell, in internal units

proc layoutcheck::readMag {path} {
    set ratio [tech lambda]
    set numerator [lindex $ratio 1]
    set denominator [lindex $ratio 0]
    set rects {}
    set labels {}
    set section ""
    foreach line [split [readFile $path] \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> top bottom]} {
            set numerator [expr {[lindex $ratio 1] * $top}]
            set denominator [expr {[lindex $ratio 0] * $bottom}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> section]} {
            continue
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            set box {}
            foreach value [list $x1 $y1 $x2 $y2] {
                set scaled [expr {$value * $numerator}]
                if {$scaled % $denominator} {
                    error "coordinate $value in $path is off the internal grid"
                }
                lappend box [expr {$scaled / $denominator}]
            }
            dict lappend rects $section $box
        } elseif {[regexp {^[rf]label (\S+) } $line -> layer]} {
            lappend labels [list $layer [lindex $line end]]
        }
    }
    return [list $rects $labels]
}

# Read the devices of an extracted cell
#
# Each device is a dict of model, point (a corner of its gate or plate,
# in internal units), parameters and terminal nets.

proc layoutcheck::readExt {path} {
    set devices {}
    foreach line [split [readFile $path] \n] {
        if {![string match "device *" $line]} continue
        if {[catch {llength $line} count] || $count < 8} {
            error "unparsed device line in $path: $line"
        }
        lassign $line - class model x y
        if {![string is integer -strict $x] || ![string is integer -strict $y]} {
            error "unparsed device line in $path: $line"
        }
        set index 7
        set parameters {}
        while {$index < $count && [regexp {^(\w+)=(.*)$} [lindex $line $index] -> key value]} {
            dict set parameters $key $value
            incr index
        }
        set substrate [lindex $line $index]
        incr index
        set nets {}
        while {$index + 2 < $count} {
            lappend nets [lindex $line $index]
            incr index 3
        }
        if {$index != $count} {
            error "unparsed device line in $path: $line"
        }
        lappend devices [dict create model $model x $x y $y parameters $parameters \
            substrate $substrate nets $nets]
    }
    return $devices
}

proc layoutcheck::inside {x y box} {
    lassign $box x1 y1 x2 y2
    return [expr {$x >= $x1 && $x < $x2 && $y >= $y1 && $y < $y2}]
}

# Find which devices a closed tap ring encloses
#
# The plane is cut into cells along every edge of the tap and well
# rectangles.  Cells free of tap that connect to the border lie outside
# every ring; a free region that does not lies inside one.  The result
# gives, for each point, whether a ring encloses it, whether tap lies in
# all four directions and whether the inner edge of its ring is in the
# well.

proc layoutcheck::enclosure {taps wells points} {
    set xs {}
    set ys {}
    foreach box [concat $taps $wells] {
        lassign $box x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    foreach point $points {
        lassign $point x y
        lappend xs $x [expr {$x + 1}]
        lappend ys $y [expr {$y + 1}]
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]

    # Mark tap (1) and well (2) in each cell
    set cells [lrepeat [expr {$nx * $ny}] 0]
    foreach flag {1 2} boxes [list $taps $wells] {
        foreach box $boxes {
            lassign $box x1 y1 x2 y2
            set i1 [lsearch -sorted -integer -exact $xs $x1]
            set i2 [lsearch -sorted -integer -exact $xs $x2]
            set j1 [lsearch -sorted -integer -exact $ys $y1]
            set j2 [lsearch -sorted -integer -exact $ys $y2]
            for {set j $j1} {$j < $j2} {incr j} {
                for {set i $i1} {$i < $i2} {incr i} {
                    set index [expr {$j * $nx + $i}]
                    lset cells $index [expr {[lindex $cells $index] | $flag}]
                }
            }
        }
    }

    # Label each free region, region 1 being the outside
    set regions [lrepeat [expr {$nx * $ny}] 0]
    set count 0
    for {set start 0} {$start < $nx * $ny} {incr start} {
        if {[lindex $regions $start] || ([lindex $cells $start] & 1)} continue
        incr count
        lset regions $start $count
        set queue [list $start]
        while {[llength $queue]} {
            set next {}
            foreach index $queue {
                set i [expr {$index % $nx}]
                set j [expr {$index / $nx}]
                foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                    set u [expr {$i + $di}]
                    set v [expr {$j + $dj}]
                    if {$u < 0 || $v < 0 || $u >= $nx || $v >= $ny} continue
                    set other [expr {$v * $nx + $u}]
                    if {[lindex $regions $other] || ([lindex $cells $other] & 1)} continue
                    lset regions $other $count
                    lappend next $other
                }
            }
            set queue $next
        }
    }

    # Note for each inner region whether all tap along its edge is in the well
    set edgeInWell [dict create]
    for {set index 0} {$index < $nx * $ny} {incr index} {
        set cell [lindex $cells $index]
        if {!($cell & 1)} continue
        set i [expr {$index % $nx}]
        set j [expr {$index / $nx}]
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set u [expr {$i + $di}]
            set v [expr {$j + $dj}]
            if {$u < 0 || $v < 0 || $u >= $nx || $v >= $ny} continue
            set region [lindex $regions [expr {$v * $nx + $u}]]
            if {$region <= 1} continue
            if {![dict exists $edgeInWell $region]} {
                dict set edgeInWell $region 1
            }
            if {!($cell & 2)} {
                dict set edgeInWell $region 0
            }
        }
    }

    set result {}
    foreach point $points {
        lassign $point x y
        set i [lsearch -sorted -integer -bisect $xs $x]
        set j [lsearch -sorted -integer -bisect $ys $y]
        set index [expr {$j * $nx + $i}]
        set region [lindex $regions $index]
        set enclosed [expr {$region > 1}]

        # Look for tap in each direction from an open point
        set surrounded 1
        if {!$enclosed} {
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set u $i
                set v $j
                set hit 0
                while {!$hit} {
                    incr u $di
                    incr v $dj
                    if {$u < 0 || $v < 0 || $u >= $nx || $v >= $ny} break
                    set hit [expr {[lindex $cells [expr {$v * $nx + $u}]] & 1}]
                }
                if {!$hit} {
                    set surrounded 0
                }
            }
        }
        set ringInWell [expr {$enclosed && [dict exists $edgeInWell $region] &&
            [dict get $edgeInWell $region]}]
        lappend result [list $enclosed $surrounded $ringInWell]
    }
    return $result
}

# Check the tap ring around every MOS device

proc layoutcheck::checkRings {cell rects devices} {
    variable tapTypes
    variable tapNames
    variable gatePattern

    # Find a device on every gate
    #
    # Magic extracts no device from a gate that lacks its diffusion or
    # well, and the ring check below would never see it.
    set gates {}
    dict for {type boxes} $rects {
        if {[regexp $gatePattern $type]} {
            foreach region [regions $boxes] {
                lappend gates [list $type {*}$region]
            }
        }
    }
    foreach gate $gates {
        lassign $gate type box tiles
        set found 0
        foreach device $devices {
            if {[onTiles [dict get $device x] [dict get $device y] $tiles]} {
                set found 1
                break
            }
        }
        if {$found} {
            pass
        } else {
            fail "$type gate at [at {*}[lrange $box 0 1]] in $cell is not extracted as a MOS device"
        }
    }

    # Test each device of a kind against the taps of that kind
    set wells [expr {[dict exists $rects nwell] ? [dict get $rects nwell] : {}}]
    foreach kind {nfet pfet} {
        set points {}
        foreach device $devices {
            if {[dict get $device kind] ne $kind} continue
            set x [dict get $device x]
            set y [dict get $device y]
            set found 0
            foreach gate $gates {
                if {[onTiles $x $y [lindex $gate 2]]} {
                    set found 1
                    break
                }
            }
            if {!$found} {
                error "the extracted $kind at [at $x $y] lies on no gate in the layout"
            }
            lappend points [list $x $y]
        }
        if {![llength $points]} continue
        set taps {}
        foreach type [dict get $tapTypes $kind] {
            if {[dict exists $rects $type]} {
                lappend taps {*}[dict get $rects $type]
            }
        }
        set tap [dict get $tapNames $kind]
        set around [expr {$kind eq "pfet" ? $wells : {}}]
        foreach point $points state [enclosure $taps $around $points] {
            lassign $point x y
            lassign $state enclosed surrounded ringInWell
            if {!$enclosed} {
                set why [expr {$surrounded ? "the $tap tap ring around it is open" : "no $tap tap ring"}]
                fail "guard ring missing around $kind at [at $x $y] in $cell ($why)"
            } elseif {$kind eq "pfet" && !$ringInWell} {
                fail "guard ring around pfet at [at $x $y] in $cell is not inside nwell"
            } else {
                pass
            }
        }
    }
}

# Group the fingers of a gate's main device
#
# The result is half the width of the whole device, or empty after a
# finding.  Every finger must join A to B under one gate, at one width.

proc layoutcheck::mainHalf {cell kind fingers mains} {
    variable widthTolerance
    if {[llength $mains] != $fingers} {
        set expected [expr {$fingers == 1 ? "one" : "$fingers fingers"}]
        fail "$cell has [llength $mains] main ${kind}s, expected $expected"
        return ""
    }
    set first [lindex $mains 0]
    set gate [lindex [dict get $first nets] 0]
    set total 0.0
    foreach device $mains {
        lassign [dict get $device nets] net source drain
        if {$net ne $gate || [lsort [list $source $drain]] ne {A B}} {
            fail "main $kind at [at [dict get $device x] [dict get $device y]] in $cell\
                joins $source and $drain under $net, expected A and B under $gate"
            return ""
        }
        set width [dict get $device w]
        set reference [dict get $first w]
        if {abs($width - $reference) > $widthTolerance * $reference} {
            fail "main $kind fingers of $cell are unequal, [um $reference] and [um $width] um"
            return ""
        }
        set total [expr {$total + $width}]
    }
    pass
    return [expr {$total / 2.0}]
}

# Check the dummies of a transmission gate

proc layoutcheck::checkDummies {cell sides fingers labels nets devices} {
    variable widthTolerance
    foreach port {A B} {
        if {[list metal1 $port] ni $labels || $port ni $nets} {
            fail "port $port not labelled on metal1 in $cell"
        } else {
            pass
        }
    }
    foreach kind {nfet pfet} {
        set mains {}
        set dummies {A {} B {}}
        foreach device $devices {
            if {[dict get $device kind] ne $kind} continue
            lassign [dict get $device nets] gate source drain
            if {$source ne $drain} {
                lappend mains $device
            } elseif {$source in {A B}} {
                dict lappend dummies $source $device
            } else {
                fail "dummy $kind at [at [dict get $device x] [dict get $device y]] in $cell\
                    is on net $source, which is no side of the gate"
            }
        }
        set half [mainHalf $cell $kind $fingers $mains]
        foreach side {A B} {
            set found [dict get $dummies $side]
            if {$side ni $sides} {
                foreach device $found {
                    fail "dummy $kind at [at [dict get $device x] [dict get $device y]] on side $side\
                        of $cell, which declares no dummy there"
                }
                continue
            }
            if {[llength $found] == 0} {
                fail "dummy $kind missing on side $side of $cell"
                continue
            }
            if {[llength $found] > 1} {
                fail "[llength $found] dummy ${kind}s on side $side of $cell, expected one"
                continue
            }
            set width [dict get [lindex $found 0] w]
            if {$half eq ""} continue
            if {abs($width - $half) > $widthTolerance * $half} {
                fail [format "dummy %s on side %s of %s is %s um wide, expected %s um (half the main\
                    device) within %g %%" $kind $side $cell [um $width] [um $half] \
                    [expr {100 * $widthTolerance}]]
            } else {
                pass
            }
        }
    }
}

# Group touching tiles into regions
#
# The result holds, for each region, its bounding box and its tiles.

proc layoutcheck::regions {tiles} {
    set tiles [lsort -integer -index 0 $tiles]
    set count [llength $tiles]
    set parent {}
    for {set index 0} {$index < $count} {incr index} {
        lappend parent $index
    }
    for {set first 0} {$first < $count} {incr first} {
        lassign [lindex $tiles $first] a1 b1 a2 b2
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            lassign [lindex $tiles $second] c1 d1 c2 d2
            if {$c1 > $a2} break
            set overlapX [expr {min($a2, $c2) - max($a1, $c1)}]
            set overlapY [expr {min($b2, $d2) - max($b1, $d1)}]
            if {($overlapX > 0 && $overlapY >= 0) || ($overlapX >= 0 && $overlapY > 0)} {
                set p [regionRoot $parent $first]
                set q [regionRoot $parent $second]
                if {$p != $q} {
                    lset parent $q $p
                }
            }
        }
    }
    set boxes {}
    set members {}
    for {set index 0} {$index < $count} {incr index} {
        set key [regionRoot $parent $index]
        set tile [lindex $tiles $index]
        lassign $tile x1 y1 x2 y2
        dict lappend members $key $tile
        if {[dict exists $boxes $key]} {
            lassign [dict get $boxes $key] u1 v1 u2 v2
            dict set boxes $key [list [expr {min($x1, $u1)}] [expr {min($y1, $v1)}] \
                [expr {max($x2, $u2)}] [expr {max($y2, $v2)}]]
        } else {
            dict set boxes $key [list $x1 $y1 $x2 $y2]
        }
    }
    set result {}
    dict for {key box} $boxes {
        lappend result [list $box [dict get $members $key]]
    }
    return $result
}

proc layoutcheck::regionRoot {parent index} {
    while {[lindex $parent $index] != $index} {
        set index [lindex $parent $index]
    }
    return $index
}

proc layoutcheck::onTiles {x y tiles} {
    foreach tile $tiles {
        if {[inside $x $y $tile]} {
            return 1
        }
    }
    return 0
}

# Group the MIM tiles into units
#
# Each unit is one connected region of mimcap and its contacts, and it
# carries the nets of the capacitor that Magic extracted there.

proc layoutcheck::mimUnits {cell rects devices} {
    variable mimTypes
    set tiles {}
    foreach type $mimTypes {
        if {[dict exists $rects $type]} {
            lappend tiles {*}[dict get $rects $type]
        }
    }
    set boxes {}
    set index 0
    foreach region [regions $tiles] {
        dict set boxes $index [lindex $region 0]
        incr index
    }

    # Attach the nets of each extracted capacitor
    set nets {}
    foreach device $devices {
        if {[dict get $device kind] ne "mim"} continue
        set x [dict get $device x]
        set y [dict get $device y]
        set found ""
        dict for {key box} $boxes {
            if {[inside $x $y $box]} {
                set found $key
                break
            }
        }
        if {$found eq ""} {
            error "the extracted MIM capacitor at [at $x $y] lies on no unit in the layout"
        }
        dict set nets $found [lrange [dict get $device nets] 0 1]
    }

    # Give each unit its centre in doubled internal units, to stay whole
    set units {}
    dict for {key box} $boxes {
        lassign $box x1 y1 x2 y2
        set unit [dict create x2 [expr {$x1 + $x2}] y2 [expr {$y1 + $y2}] box $box]
        if {[dict exists $nets $key]} {
            dict set unit nets [dict get $nets $key]
        } else {
            dict set unit nets {}
        }
        lappend units $unit
    }
    return $units
}

# Fit a regular grid to the unit centres along one axis
#
# The pitch is the most common gap between neighbouring centre values,
# and the origin is the value that puts most units on that pitch.  The
# result is the pitch, the origin and the index of each value, empty for
# a value off the grid.

proc layoutcheck::fitAxis {values} {
    set distinct [lsort -integer -unique $values]
    if {[llength $distinct] == 1} {
        return [list 0 [lindex $distinct 0] [dict create [lindex $distinct 0] 0]]
    }
    set gaps {}
    foreach low [lrange $distinct 0 end-1] high [lrange $distinct 1 end] {
        dict incr gaps [expr {$high - $low}]
    }
    set pitch 0
    set best 0
    foreach gap [lsort -integer [dict keys $gaps]] {
        if {[dict get $gaps $gap] > $best} {
            set best [dict get $gaps $gap]
            set pitch $gap
        }
    }
    set origin [lindex $distinct 0]
    set best -1
    foreach candidate $distinct {
        set hits 0
        foreach value $values {
            if {($value - $candidate) % $pitch == 0} {
                incr hits
            }
        }
        if {$hits > $best} {
            set best $hits
            set origin $candidate
        }
    }
    set low ""
    foreach value $distinct {
        if {($value - $origin) % $pitch == 0} {
            set step [expr {($value - $origin) / $pitch}]
            if {$low eq "" || $step < $low} {
                set low $step
            }
        }
    }
    set origin [expr {$origin + $low * $pitch}]
    set index {}
    foreach value $distinct {
        if {($value - $origin) % $pitch == 0} {
            dict set index $value [expr {($value - $origin) / $pitch}]
        } else {
            dict set index $value ""
        }
    }
    return [list $pitch $origin $index]
}

# Check a MIM capacitor array against its declared size

proc layoutcheck::checkArray {cell declared units} {
    variable centroidTolerance
    set rowsDeclared [dict get $declared rows]
    set columnsDeclared [dict get $declared columns]
    if {![llength $units]} {
        fail "no capacitor units in $cell, declared an array of $rowsDeclared rows and $columnsDeclared columns"
        return
    }
    set xs {}
    set ys {}
    foreach unit $units {
        lappend xs [dict get $unit x2]
        lappend ys [dict get $unit y2]
    }
    lassign [fitAxis $xs] pitchX originX columnOf
    lassign [fitAxis $ys] pitchY originY rowOf

    # Place each unit on the grid
    set grid {}
    set columns 0
    set rows 0
    foreach unit $units {
        set column [dict get $columnOf [dict get $unit x2]]
        set row [dict get $rowOf [dict get $unit y2]]
        lassign [dict get $unit box] x1 y1
        if {$column eq "" || $row eq ""} {
            fail "capacitor unit off the grid at [at $x1 $y1] in $cell"
            continue
        }
        set columns [expr {max($columns, $column + 1)}]
        set rows [expr {max($rows, $row + 1)}]
        dict set grid $row,$column $unit
    }
    note "$cell: $rows rows and $columns columns of units at [um [expr {$pitchX / 2}]] um by\
        [um [expr {$pitchY / 2}]] um, row 0 at the bottom and column 0 at the left"
    if {$rows != $rowsDeclared || $columns != $columnsDeclared} {
        fail "array in $cell has $rows rows and $columns columns, declared $rowsDeclared rows\
            and $columnsDeclared columns"
    } else {
        pass
    }

    # Make sure every placed unit carries a capacitor
    dict for {position unit} $grid {
        if {[llength [dict get $unit nets]] != 2} {
            lassign [dict get $unit box] x1 y1
            error "the MIM unit at [at $x1 $y1] carries no extracted capacitor"
        }
    }

    # Look for a shorted unit at every position of the dummy ring
    #
    # A ring unit with its plates on two nets is a working capacitor and
    # no dummy.  The net that a dummy is tied to is reported, not judged.
    set ringNets {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {$row > 0 && $row < $rows - 1 && $column > 0 && $column < $columns - 1} continue
            if {![dict exists $grid $row,$column]} {
                fail "dummy capacitor missing at row $row column $column in $cell"
                continue
            }
            lassign [dict get $grid $row,$column nets] top bottom
            if {$top ne $bottom} {
                fail "dummy capacitor missing at row $row column $column in $cell\
                    (the unit there has its plates on two nets, $top and $bottom)"
                continue
            }
            dict incr ringNets $top
            pass
        }
    }
    if {[dict size $ringNets]} {
        set counts [lmap {net count} $ringNets {format "%s (%d)" $net $count}]
        note "$cell: dummy ring tied to [join $counts {, }]"
    }

    # Group the other units by their nets and compare each centroid with the centre
    set groups {}
    dict for {position unit} $grid {
        lassign [dict get $unit nets] top bottom
        if {$top eq $bottom} continue
        dict lappend groups $top/$bottom $unit
    }
    set centreX [expr {$originX + ($columns - 1) * $pitchX / 2.0}]
    set centreY [expr {$originY + ($rows - 1) * $pitchY / 2.0}]
    foreach name [lsort [dict keys $groups]] {
        set members [dict get $groups $name]
        set sumX 0
        set sumY 0
        foreach unit $members {
            incr sumX [dict get $unit x2]
            incr sumY [dict get $unit y2]
        }
        set count [llength $members]
        set offsetX [expr {$pitchX ? ($sumX / double($count) - $centreX) / $pitchX : 0.0}]
        set offsetY [expr {$pitchY ? ($sumY / double($count) - $centreY) / $pitchY : 0.0}]
        note [format "%s: capacitor %s of %d units, centroid (%.3f, %.3f) pitch from the centre" \
            $cell $name $count $offsetX $offsetY]
        if {abs($offsetX) > $centroidTolerance + 1e-9 || abs($offsetY) > $centroidTolerance + 1e-9} {
            fail [format "centroid of %s off centre by (%.3f, %.3f) pitch in %s" $name \
                $offsetX $offsetY $cell]
        } else {
            pass
        }
    }
}

# Find the rows of fingers
#
# A row is one island of diffusion and gate that carries two or more MOS
# devices.  The result holds, for each row, its bounding box, the axis
# along which its gates lie and its devices in order along that axis.

proc layoutcheck::fingerRows {rects devices} {
    variable gatePattern
    variable diffPattern
    set tiles {}
    set gateTiles {}
    dict for {type boxes} $rects {
        if {[regexp $gatePattern $type]} {
            lappend tiles {*}$boxes
            lappend gateTiles {*}$boxes
        } elseif {[regexp $diffPattern $type]} {
            lappend tiles {*}$boxes
        }
    }
    set gates [regions $gateTiles]

    # Put each device on its island, centred on its gate
    set rows {}
    foreach island [lsort -integer -index {0 0} [lsort -integer -index {0 1} [regions $tiles]]] {
        lassign $island box members
        set fingers {}
        foreach device $devices {
            if {[dict get $device kind] ni {nfet pfet}} continue
            set x [dict get $device x]
            set y [dict get $device y]
            if {![onTiles $x $y $members]} continue
            set found ""
            foreach gate $gates {
                if {[onTiles $x $y [lindex $gate 1]]} {
                    set found [lindex $gate 0]
                    break
                }
            }
            if {$found eq ""} {
                error "the extracted [dict get $device kind] at [at $x $y] lies on no gate in the layout"
            }
            lassign $found x1 y1 x2 y2
            lappend fingers [list [expr {$x1 + $x2}] [expr {$y1 + $y2}] $device]
        }
        if {[llength $fingers] < 2} continue

        # Order the fingers along the axis of their spread
        set xs [lsort -integer [lmap finger $fingers {lindex $finger 0}]]
        set ys [lsort -integer [lmap finger $fingers {lindex $finger 1}]]
        set axis [expr {[lindex $xs end] - [lindex $xs 0] >= [lindex $ys end] - [lindex $ys 0] ? "x" : "y"}]
        set ordered [lsort -integer -index [expr {$axis eq "x" ? 0 : 1}] $fingers]
        lappend rows [list $box $axis [lmap finger $ordered {lindex $finger 2}]]
    }
    return $rows
}

# Check the count of rows and the dummy at each end of every row

proc layoutcheck::checkRows {cell declared rects devices} {
    set rows [fingerRows $rects $devices]
    set count [llength $rows]
    foreach row $rows {
        lassign $row box axis fingers
        note "$cell: [dict get [lindex $fingers 0] kind] row of [llength $fingers] fingers\
            at [at {*}[lrange $box 0 1]]"
    }
    if {$count != $declared} {
        set noun [expr {$count == 1 ? "row" : "rows"}]
        fail "$cell has $count $noun of two or more fingers, declared $declared"
    } else {
        pass
    }

    foreach row $rows {
        lassign $row box axis fingers
        set kind [dict get [lindex $fingers 0] kind]
        set ends [expr {$axis eq "x" ? {left right} : {bottom top}}]

        foreach end $ends device [list [lindex $fingers 0] [lindex $fingers end]] \
                other [list [lindex $fingers end] [lindex $fingers 0]] {
            # Compare with the inner fingers, or with the other end of a row of two
            if {[llength $fingers] > 2} {
                set reference [lrange $fingers 1 end-1]
            } else {
                set reference [list $other]
            }
            set widths [lsort -real -unique [lmap finger $reference {dict get $finger w}]]
            set where "at the $end end of the $kind row at [at [dict get $device x] [dict get $device y]] in $cell"
            set nets [dict get $device nets]
            if {[llength [lsort -unique $nets]] != 1} {
                set diffusion [lsort -unique [lrange $nets 1 end]]
                fail "end dummy missing $where (gate on [lindex $nets 0],\
                    diffusion on [join $diffusion { and }])"
                continue
            }
            set width [dict get $device w]
            if {[llength $widths] != 1 || $width != [lindex $widths 0]} {
                set others [join [lmap value $widths {um $value}] { and }]
                fail "end dummy missing $where (dummy [um $width] um wide, other fingers $others um)"
                continue
            }
            pass
        }
    }
}

# Clear every cell out of Magic's memory

proc layoutcheck::clearCells {} {
    load layoutcheck_blank -silent
    for {set round 0} {$round < 100} {incr round} {
        set left {}
        foreach cell [cellname list allcells] {
            if {$cell ni {(UNNAMED) layoutcheck_blank}} {
                lappend left $cell
            }
        }
        if {![llength $left]} {
            return
        }
        foreach cell $left {
            if {![llength [cellname list parents $cell]]} {
                cellname delete $cell -noprompt
            }
        }
    }
    error "cannot clear cells [join $left {, }] from memory"
}

# Check one GDS file

proc layoutcheck::checkLayout {path declarations} {
    variable work
    variable scale
    set cell [file rootname [file tail $path]]
    set log [file join $work $cell.log]
    file delete -force $log
    note "reading $path"
    if {![file exists $path]} {
        fail "cannot read layout $path: no such file"
        return
    }

    # Read the file into Magic
    set problem [scanGds $path]
    if {$problem ne ""} {
        fail "cannot read layout $path: $problem"
        return
    }
    set messages [quietly $log {gds read $path}]
    if {[regexp -line {^Error.*$} $messages line]} {
        fail "cannot read layout $path: Magic reports '$line'"
        return
    }
    if {[cellname list exists $cell] ne $cell} {
        fail "no cell $cell in $path"
        return
    }
    quietly $log {
        load $cell
        select top cell
        set bound [box values]
        select clear
    }
    if {$bound eq {0 0 1 1} && ![llength [cellname list children $cell]]} {
        fail "cell $cell in $path is empty"
        return
    }
    pass
    set scale [expr {round([cif scale out] * 1e6) / 1e6}]

    # Look up the declaration
    if {[dict exists $declarations $cell]} {
        set declared [dict get $declarations $cell]
        pass
    } else {
        fail "no declaration for $cell"
        set declared {}
    }

    # Empty the standard cells, which carry their own taps
    set standard 0
    foreach name [cellname list allcells] {
        if {[string match sky130_fd_sc_* $name]} {
            incr standard
            quietly $log {
                load $name
                select top cell
                erase *
                erase labels
                select clear
            }
        }
    }

    # Flatten a copy, then save and extract it
    set flat ${cell}_flat
    set here [pwd]
    try {
        cd $work
        file delete -force $flat.mag $flat.ext
        quietly $log {
            load $cell
            flatten $flat
            load $flat
            save $flat
            extract all
        }
    } finally {
        cd $here
    }
    if {![file exists [file join $work $flat.ext]]} {
        error "Magic wrote no extraction of $cell, see $log"
    }
    # Sort the extracted devices by kind
    lassign [readMag [file join $work $flat.mag]] rects labels
    set devices {}
    foreach device [readExt [file join $work $flat.ext]] {
        set model [dict get $device model]
        if {[regexp {nfet} $model]} {
            dict set device kind nfet
        } elseif {[regexp {pfet} $model]} {
            dict set device kind pfet
        } elseif {[regexp {cap_mim} $model]} {
            dict set device kind mim
        } else {
            dict set device kind ""
        }
        if {[dict get $device kind] in {nfet pfet}} {
            if {![dict exists $device parameters w] || ![string is double -strict [dict get $device parameters w]]} {
                error "the $model at [at [dict get $device x] [dict get $device y]] has no width"
            }
            if {[llength [dict get $device nets]] < 3} {
                error "the $model at [at [dict get $device x] [dict get $device y]] has no source and drain"
            }
            dict set device w [dict get $device parameters w]
        }
        lappend devices $device
    }
    set counts {nfet 0 pfet 0 mim 0 {} 0}
    foreach device $devices {
        dict incr counts [dict get $device kind]
    }
    note "$cell: [dict get $counts nfet] nfets, [dict get $counts pfet] pfets and\
        [dict get $counts mim] MIM capacitors outside $standard standard cells"

    # Run the checks that apply
    checkRings $cell $rects $devices
    if {[dict exists $declared dummies]} {
        set nets {}
        foreach device $devices {
            lappend nets {*}[dict get $device nets]
        }
        set fingers [expr {[dict exists $declared fingers] ? [dict get $declared fingers] : 1}]
        checkDummies $cell [dict get $declared dummies] $fingers $labels $nets $devices
    }
    if {[dict exists $declared array]} {
        checkArray $cell [dict get $declared array] [mimUnits $cell $rects $devices]
    }
    if {[dict exists $declared rows]} {
        checkRows $cell [dict get $declared rows] $rects $devices
    }
}

proc layoutcheck::main {} {
    global env
    variable root
    variable work
    file mkdir $work
    file delete -force [file join $work layoutcheck.log]

    # Take the table from AMRET_CELLS when it is set
    set table [file join $root check cells.tcl]
    if {[info exists env(AMRET_CELLS)] && $env(AMRET_CELLS) ne ""} {
        set table $env(AMRET_CELLS)
    }
    if {![info exists env(AMRET_LAYOUTS)] || [string trim $env(AMRET_LAYOUTS)] eq ""} {
        fail "AMRET_LAYOUTS names no layout, so nothing was checked"
        return
    }
    set declarations [readDeclarations $table]
    units internal
    gds flatten no
    note "checking [llength $env(AMRET_LAYOUTS)] layouts against $table, coordinates in um"
    foreach path $env(AMRET_LAYOUTS) {
        set path [file normalize $path]
        if {[catch {checkLayout $path $declarations} message]} {
            fail "cannot check layout $path: $message"
        }
        quietly [file join $work layoutcheck.log] clearCells
    }
}

if {[catch {layoutcheck::main} message]} {
    layoutcheck::fail "layout check stopped: $message"
}
puts "$layoutcheck::passed passed, $layoutcheck::failed failed"
flush stdout
exit [expr {$layoutcheck::failed > 0 || $layoutcheck::passed == 0}]
