# Capacitor array against the hand calculation

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set caseDir [file join $root tests cases]
set runDir [file join $root build tests capcc]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set capacitorParameters [file join $pdk sky130A libs.tech combined continuous parameters_cap_nom.spice]
source [file join $root tests common.tcl]

# The bench and the hand calculation read the same netlist, so they agree
# far closer than 0.5 %. A bench that read the driving source would add
# the rest of a's wiring, 10.3 % on C1.
set tolerance 0.005

# Read a model parameter's nominal value from the kit's parameter file
proc modelParameter {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp [format {^\.param\s+%s\s*=\s*\{?([^+*\}\s]+)} $name] $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        error "model parameter $name is missing"
    }
    set value [lindex $values 0]
    if {![regexp $::numberPattern $value]} {
        error "model parameter $name is not a number: '$value'"
    }
    return [expr {double($value)}]
}

# Capacitance of one unit in fF, as the kit's model computes it
proc unitValue {w l area bias} {
    return [expr {$area * ($w + $bias * 1e6) * ($l + $bias * 1e6) * 1e15}]
}

proc valueOf {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 a 1e-18}
    if {[regexp {^(.*[0-9.])([fpnua])$} $text -> number prefix]} {
        set text $number
    } else {
        set prefix ""
    }
    if {![regexp $::numberPattern $text]} {
        error "capacitor value '$text$prefix' is no number"
    }
    return [expr {$text * ($prefix eq "" ? 1.0 : [dict get $scale $prefix])}]
}

# Units and wiring capacitance between two nets of an extracted netlist
proc betweenNets {text first second} {
    set units {}
    set wiring 0.0
    set found 0
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+"} {
            error "continuation lines are not read: '$line'"
        }
        if {[regexp {^C} $line]} {
            if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value]} {
                error "unparsed capacitor line '$line'"
            }
            set value [valueOf $value]
            if {[lsort [list $a $b]] eq [lsort [list $first $second]]} {
                set wiring [expr {$wiring + $value * 1e15}]
                incr found
            }
        } elseif {[regexp {^X\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$} $line -> a b rest]} {
            if {[lsort [list $a $b]] ne [lsort [list $first $second]]} continue
            set size {}
            foreach pair $rest {
                if {![regexp {^(w|l)=(.+)$} $pair -> key value]} continue
                if {![regexp $::numberPattern $value]} {
                    error "unit size '$pair' is no number"
                }
                dict set size $key $value
            }
            if {![dict exists $size w] || ![dict exists $size l]} {
                error "unit without w and l: '$line'"
            }
            lappend units [list [dict get $size w] [dict get $size l]]
        }
    }
    if {[llength $units] == 0} {
        error "no MIM unit between $first and $second"
    }
    if {$found == 0} {
        error "no wiring capacitance between $first and $second"
    }
    return [list $units $wiring]
}

# C1 from its units and wiring, in fF
proc handValue {text parameters first second} {
    set area [modelParameter $parameters sw_cap_mim_ca]
    set bias [modelParameter $parameters sw_cap_mim_dw]
    lassign [betweenNets $text $first $second] units wiring
    set total $wiring
    foreach unit $units {
        set total [expr {$total + [unitValue {*}$unit $area $bias]}]
    }
    return [list $total [llength $units] $wiring]
}

test capcc-read-netlist {units and wiring between two nets are read in either order} -body {
    puts "reading a written extracted netlist"
    betweenNets [readFile [file join $caseDir capcc_extracted.spice]] vi1 a
} -result {{{10 10} {10 10}} 3.5}

test capcc-netlist-garbled {a capacitor value that is no number is an error} -body {
    puts "reading a netlist with a garbled capacitor"
    betweenNets [readFile [file join $caseDir capcc_garbled.spice]] vi1 a
} -returnCodes error -result "capacitor value '1.5x' is no number"

test capcc-netlist-no-wiring {a netlist without wiring between the nets is an error} -body {
    puts "reading a netlist without parasitic capacitors"
    betweenNets [readFile [file join $caseDir capcc_no_wiring.spice]] vi1 a
} -returnCodes error -result "no wiring capacitance between vi1 and a"

test capcc-netlist-missing {a missing netlist is an error} -body {
    puts "reading a netlist that does not exist"
    betweenNets [readFile [file join $caseDir capcc_absent.spice]] vi1 a
} -returnCodes error -match glob -result "couldn't open*"

test capcc-model {the kit's nominal MIM parameters are read} -body {
    puts "reading $capacitorParameters"
    set text [readFile $capacitorParameters]
    list [modelParameter $text sw_cap_mim_ca] [modelParameter $text sw_cap_mim_dw]
} -result {2e-15 1.5e-7}

test capcc-model-garbled {a model parameter that is no number is an error} -body {
    modelParameter ".param sw_cap_mim_ca = {2e-1x5+corner_factor*0.0}" sw_cap_mim_ca
} -returnCodes error -result "model parameter sw_cap_mim_ca is not a number: '2e-1x5'"

test capcc-model-missing {a missing model parameter is an error} -body {
    modelParameter ".param sw_cap_mim_cb = 2e-15" sw_cap_mim_ca
} -returnCodes error -result "model parameter sw_cap_mim_ca is missing"

test capcc-unit {a 10 um unit at the nominal corner is 206.045 fF} -body {
    format %.3f [unitValue 10 10 2e-15 1.5e-7]
} -result 206.045

test capcc-past-high {a value just past the tolerance above the hand value fails} -body {
    withinTolerance [expr {2492.3 * (1 + $tolerance + 0.0001)}] 2492.3 $tolerance
} -result 0

test capcc-past-low {a value just past the tolerance below the hand value fails} -body {
    withinTolerance [expr {2492.3 * (1 - $tolerance - 0.0001)}] 2492.3 $tolerance
} -result 0

test capcc-inside {values just inside the tolerance pass} -body {
    list [withinTolerance [expr {2492.3 * (1 + $tolerance - 0.0001)}] 2492.3 $tolerance] \
        [withinTolerance [expr {2492.3 * (1 - $tolerance + 0.0001)}] 2492.3 $tolerance]
} -result {1 1}

test capcc-hand-calculation {the bench's C1 at tt is its units times the model's unit plus the extracted wiring} -body {
    file mkdir $runDir

    puts "extracting amret_capcc_opamp with signoff extract"
    set here [pwd]
    cd $root
    set failed [catch {exec -ignorestderr signoff extract signoff/amret.toml amret_capcc_opamp} message]
    cd $here
    if {$failed} {
        error "signoff extract failed: $message"
    }
    set netlist [file join $root build extracted amret_capcc_opamp.spice]

    puts "running the ratio bench at tt on the extracted array in $runDir"
    set deck [file join $runDir capcc.sp]
    set text "* Ratio bench at tt\n$::libraryLine.include $netlist\n.param vdd=1.8\n.temp 27\n"
    append text ".include [file join $root benches capcc_ratio.sp]\n"
    writeFile $deck $text
    set output [runNgspice $deck]
    set simulated [readFigure $output c1_ff]

    lassign [handValue [readFile $netlist] [readFile $capacitorParameters] vi1 a] hand count wiring
    puts [format "bench %.2f fF, hand %.2f fF (%d units and %.2f fF of wiring), ratio %.5f" \
        $simulated $hand $count $wiring [expr {$simulated / $hand}]]
    list $count [withinTolerance $simulated $hand $tolerance]
} -result {12 1}

cleanupTests
