# Sizing procedures

namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable runRoot [file join $root build sizing]
    variable kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable misses {}
}

proc sizing::say {text} {
    puts $text
    flush stdout
}

proc sizing::readText {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc sizing::isNumber {value} {
    variable number
    return [regexp $number $value]
}

# Read the corners of the locked limits file
#
# Each [[corner]] block gives name, process, vdd and temp, and may give
# res and cap. A block without one of the four, or with a value that is
# not a number where one is due, stops the script.
proc sizing::corners {path} {
    set corners {}
    set current {}
    set inCorner 0
    foreach line [split [readText $path] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inCorner} {
                lappend corners $current
            }
            set inCorner [expr {$line eq {[[corner]]}}]
            set current {}
            continue
        }
        if {!$inCorner || $line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "unreadable corner line in $path: $line"
        }
        dict set current $key [string trim $value {"}]
    }
    if {$inCorner} {
        lappend corners $current
    }
    if {[llength $corners] == 0} {
        error "no corners in $path"
    }
    set result {}
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "a corner in $path has no $key"
            }
        }
        foreach key {vdd temp} {
            if {![isNumber [dict get $corner $key]]} {
                error "corner [dict get $corner name] has $key [dict get $corner $key], not a number"
            }
        }
        foreach key {res cap} {
            if {![dict exists $corner $key]} {
                dict set corner $key nom
            }
            if {[dict get $corner $key] ni {nom low high}} {
                error "corner [dict get $corner name] has $key [dict get $corner $key]"
            }
        }
        dict set result [dict get $corner name] $corner
    }
    return $result
}

# Write the model and parameter lines of one run
proc sizing::header {corner mismatch seed params cells {includes {}}} {
    variable kit
    variable root
    set process [dict get $corner process]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    set rescap [expr {$res eq "nom" ? "typical" : $res}]__cap_[expr {$cap eq "nom" ? "typical" : $cap}]
    set text "* Written by sizing/size.tcl\n"
    foreach {name value} [list MC_MM_SWITCH [expr {$mismatch ? 1 : 0}] MC_PR_SWITCH 0 \
            corner_factor 1 process_mc_factor 1 mismatch_factor 1] {
        append text ".param $name=$value\n"
    }
    foreach file [list continuous/parameters_fet_$process.spice continuous/parameters_res_$res.spice \
            continuous/parameters_cap_$cap.spice continuous/models_global.spice continuous/models_fet.spice \
            continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice \
            continuous/models_capacitors.spice corners/$process.spice corners/$process/specialized_cells.spice \
            rescap/res_$rescap.spice rescap/res_${rescap}__lin.spice] {
        set path [file join $kit $file]
        if {![file exists $path]} {
            error "the kit has no [file join combined $file]"
        }
        append text ".include $path\n"
    }
    append text ".option seed=$seed\n"
    append text ".temp [dict get $corner temp]\n"
    append text ".param vdd=[dict get $corner vdd]\n"
    foreach {name value} $params {
        append text ".param $name=$value\n"
    }
    foreach cell $cells {
        set path [file join $root cells $cell.spice]
        if {![file exists $path]} {
            error "no netlist cells/$cell.spice"
        }
        append text ".include $path\n"
    }
    foreach include $includes {
        set path [file join $root $include]
        if {![file exists $path]} {
            error "no file $include to include"
        }
        append text ".include $path\n"
    }
    return $text
}

# Read every "name = number" line of an ngspice log
#
# A name printed twice, or with a value that is not a number, is kept as
# garbled, so that asking for it stops the script.
proc sizing::figures {text} {
    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} continue
        if {[dict exists $figures $name]} {
            dict set figures $name {garbled "printed twice"}
        } elseif {[isNumber $value]} {
            dict set figures $name [list value [expr {double($value)}]]
        } else {
            dict set figures $name [list garbled "'$value'"]
        }
    }
    return $figures
}

proc sizing::figure {figures name {run ""}} {
    set where [expr {$run eq "" ? "" : " of $run"}]
    if {![dict exists $figures $name]} {
        error "figure $name$where is missing"
    }
    lassign [dict get $figures $name] kind value
    if {$kind ne "value"} {
        error "figure $name$where is garbled: $value"
    }
    return $value
}

# Run one deck of sizing/ at one corner
#
# The deck is copied into its own run folder beside the header, so that
# runs never share a folder. ngspice's exit status, an empty log and a
# log without figures each stop the script.
proc sizing::simulate {run deck corner args} {
    variable root
    variable runRoot
    set options [dict merge [list mismatch 0 seed 1 params {} cells {} includes {} \
        source [file join $root sizing $deck.sp]] $args]
    set folder [file join $runRoot $run]
    file delete -force $folder
    file mkdir $folder
    set source [dict get $options source]
    if {![file exists $source]} {
        error "no deck $source"
    }
    file copy $source [file join $folder deck.sp]
    set handle [open [file join $folder header.spice] w]
    puts -nonewline $handle [header $corner [dict get $options mismatch] [dict get $options seed] \
        [dict get $options params] [dict get $options cells] [dict get $options includes]]
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    close $handle

    set here [pwd]
    cd $folder
    set start [clock milliseconds]
    set failed [catch {exec -ignorestderr ngspice -b deck.sp > run.log 2>@1} message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    cd $here
    set log [file join $folder run.log]
    if {$failed} {
        error "ngspice failed on $run ($deck.sp): [string trim $message], see $log"
    }
    set text [readText $log]
    if {[string trim $text] eq ""} {
        error "ngspice wrote nothing for $run ($deck.sp)"
    }
    foreach pattern {{^\s*Error} {^ERROR} {Timestep too small} {simulation\(s\) aborted}} {
        if {[regexp -line $pattern $text line]} {
            error "ngspice reported an error in $run: [string trim [lindex [regexp -line -inline "$pattern.*" $text] 0]]"
        }
    }
    set figures [figures $text]
    if {[dict size $figures] == 0} {
        error "ngspice printed no figures for $run ($deck.sp), see $log"
    }
    dict set figures cpu_seconds [list value $seconds]
    return $figures
}

# Compare a computed figure with its simulated one
#
# kind relative holds |computed - simulated| to tolerance times
# |simulated|, and kind db holds the difference to tolerance in dB. A
# difference past the tolerance stops the script, unless the comparison
# is a listed miss, which is kept and reported.
proc sizing::compare {label computed simulated tolerance {kind relative} {miss ""}} {
    variable misses
    foreach value [list $computed $simulated $tolerance] {
        if {![isNumber $value]} {
            error "$label: '$value' is not a number"
        }
    }
    if {$kind eq "relative"} {
        if {$simulated == 0} {
            error "$label: a simulated figure of zero has no relative tolerance"
        }
        set difference [expr {($computed - $simulated) / abs($simulated)}]
        set shown [format "%+.2f %%" [expr {100 * $difference}]]
        set bar [format "%g %%" [expr {100 * $tolerance}]]
    } elseif {$kind eq "db"} {
        set difference [expr {$computed - $simulated}]
        set shown [format "%+.2f dB" $difference]
        set bar [format "%g dB" $tolerance]
    } else {
        error "$label: unknown kind of comparison $kind"
    }
    set line [format "%s: computed %.6g, ngspice %.6g, difference %s (tolerance %s)" \
        $label $computed $simulated $shown $bar]
    if {abs($difference) > $tolerance} {
        if {$miss ne ""} {
            lappend misses "$label: $miss, computed [format %.4g $computed], ngspice [format %.4g $simulated], difference $shown"
            say "  miss  $line"
            return $difference
        }
        error "comparison outside its tolerance, $line"
    }
    say "  agree $line"
    return $difference
}

proc sizing::mean {values} {
    if {[llength $values] == 0} {
        error "a mean of no values"
    }
    set sum 0.0
    foreach value $values {
        if {![isNumber $value]} {
            error "'$value' is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Sample standard deviation (n - 1)
proc sizing::sigma {values} {
    if {[llength $values] < 2} {
        error "a sigma needs two values or more, got [llength $values]"
    }
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

proc sizing::db {ratio} {
    if {![isNumber $ratio] || $ratio <= 0} {
        error "no dB of '$ratio'"
    }
    return [expr {20 * log10($ratio)}]
}

# Read the MIM capacitance per area and the edge growth of the kit
#
# The kit writes each as {base+corner_factor*delta}, which is base plus
# delta at corner_factor 1.
proc sizing::mimParameters {cap {path ""}} {
    variable kit
    if {$path eq ""} {
        set path [file join $kit continuous parameters_cap_$cap.spice]
    }
    set text [readText $path]
    set result {}
    foreach {key name} {area sw_cap_mim_ca edge sw_cap_mim_dw} {
        if {![regexp -line "^\\.param\\s+$name\\s*=\\s*\\{(\[^+*\}\]+)\\+corner_factor\\*(\[^\}\]+)\\}" $text -> base delta]} {
            error "no $name in $path"
        }
        if {![isNumber $base] || ![isNumber $delta]} {
            error "$name in $path is not a number: $base, $delta"
        }
        dict set result $key [expr {$base + $delta}]
    }
    return $result
}

# Capacitance of one cap_mim_m3_1 of w by l (um)
proc sizing::mimCapacitance {parameters w l} {
    set grow [expr {[dict get $parameters edge] * 1e6}]
    return [expr {[dict get $parameters area] * ($w + $grow) * ($l + $grow)}]
}

# Write sizes.tcl, leaving the file untouched when nothing changed
#
# groups is a list of a label and a key-value list for each group. The
# file keeps its time stamp when its text is the same, so that make
# draws the layouts again only after a change.
proc sizing::writeSizes {path groups} {
    set text "# Generated by sizing/size.tcl, which you run with make sizing instead of editing this file\n"
    foreach {label values} $groups {
        append text "\n# $label\n"
        foreach {key value} $values {
            if {![regexp {^[a-z][a-z0-9_]*$} $key]} {
                error "size name '$key' is not a plain lower-case name"
            }
            if {[llength $value] != 1} {
                error "size $key is not one word: '$value'"
            }
            append text "set sizes($key) $value\n"
        }
    }
    if {[file exists $path] && [readText $path] eq $text} {
        return 0
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return 1
}
