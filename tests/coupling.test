# Clock coupling balance of the drawn gates
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work [file join $root build tests coupling]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set rcfile [file join $pdk sky130A libs.tech magic sky130A.magicrc]
source [file join $root tests common.tcl]

# A side with dummies must couple equally to both clocks, within this
# many fF (0.018 fC for a full clock swing)
set limit 0.01

# Sum the coupling capacitors between each pair of nets, in fF
proc couplings {text} {
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^C\S*\s} $line]} continue
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> first second value]} {
            error "unparsed capacitor line '$line'"
        }
        if {[regexp {^([-+0-9.eE]+)f$} $value -> femto] && [string is double -strict $femto]} {
            set value $femto
        } elseif {[string is double -strict $value]} {
            set value [expr {$value * 1e15}]
        } else {
            error "capacitor value '$value' is no number"
        }
        set key [lsort [list $first $second]]
        dict set result $key [expr {[dict exists $result $key] ? [dict get $result $key] + $value : $value}]
    }
    if {[dict size $result] == 0} {
        error "no capacitor in the netlist"
    }
    return $result
}

proc coupling {caps first second} {
    set key [lsort [list $first $second]]
    if {![dict exists $caps $key]} {
        error "no coupling between $first and $second"
    }
    return [dict get $caps $key]
}

# Difference between a side's coupling to CK and to CKB
proc imbalance {caps side} {
    return [expr {[coupling $caps $side CK] - [coupling $caps $side CKB]}]
}

proc balanced {value} {
    return [expr {abs($value) <= $::limit}]
}

# Extract one built cell with Magic
proc extractCell {name} {
    global root work rcfile
    file mkdir $work
    set built [file join $root build mag $name.mag]
    if {[file exists $built]} {
        file copy -force $built $work
    }
    set script [file join $work $name.tcl]
    set handle [open $script w]
    puts $handle "load $name\nextract do capacitance\nextract do coupling\nextract all"
    puts $handle "ext2spice cthresh 0\next2spice -o $name.spice\nquit -noprompt"
    close $handle
    set here [pwd]
    cd $work
    try {
        exec magic -dnull -noconsole -rcfile $rcfile $script 2>@1
    } finally {
        cd $here
    }
    return [readFile [file join $work $name.spice]]
}

# The measurement on written cases
test coupling-sum {couplings of one pair add up in either order of nets} {
    set caps [couplings [readFile [file join $cases coupling_good.spice]]]
    format %.3f [coupling $caps A CK]
} 0.110
test coupling-order {the pair reads the same in both orders} {
    set caps [couplings [readFile [file join $cases coupling_good.spice]]]
    expr {[coupling $caps CK B] == [coupling $caps B CK]}
} 1
test coupling-sign {more coupling to CKB gives a negative imbalance, to CK a positive one} {
    set caps [couplings [readFile [file join $cases coupling_good.spice]]]
    list [format %.5f [imbalance $caps B]] [format %.3f [imbalance $caps A]]
} {-0.00287 0.060}
test coupling-limit-inside {an imbalance just inside the limit passes} {
    list [balanced 0.0099] [balanced -0.0099]
} {1 1}
test coupling-limit-past {an imbalance just past the limit fails, in either sense} {
    list [balanced 0.0101] [balanced -0.0101]
} {0 0}
test coupling-garbled {a value that is no number is an error} -body {
    couplings [readFile [file join $cases coupling_garbled.spice]]
} -returnCodes error -match glob -result "*no number*"
test coupling-empty {a netlist without capacitors is an error} -body {
    couplings [readFile [file join $cases coupling_empty.spice]]
} -returnCodes error -match glob -result "*no capacitor*"
test coupling-missing-pair {a side with no coupling to a clock is an error} -body {
    imbalance [couplings [readFile [file join $cases coupling_good.spice]]] VSS
} -returnCodes error -match glob -result "*no coupling between VSS and CK*"

# Draw the other gate sizes beside the built cells
puts "drawing gate sizes in Magic"
file mkdir $work
set here [pwd]
cd $work
set drawn [catch {exec magic -dnull -noconsole -rcfile $rcfile \
    [file join $cases coupling_variants.tcl] 2>@1} message]
cd $here
test coupling-variants-drawn {Magic drew the other gate sizes} {
    list $drawn [regexp -all {variant \S+ drawn} $message]
} {0 3}

# The drawn gates, on each side that carries dummies
foreach {cell sides} {amret_tgate_s {A B} amret_tgate_a {A} amret_tgate_u {A B} tgate_pfet_narrow {A B} \
        tgate_wide {A B} tgate_long {A B}} {
    puts "extracting $cell"
    set caps [couplings [extractCell $cell]]
    foreach side $sides {
        set value [imbalance $caps $side]
        puts [format "  %s side %s: %.4f fF to CK, %.4f fF to CKB" $cell $side \
            [coupling $caps $side CK] [coupling $caps $side CKB]]
        test coupling-$cell-$side "side $side of $cell couples equally to both clocks" {
            balanced $value
        } 1
    }
}

cleanupTests
