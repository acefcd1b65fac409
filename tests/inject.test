# Gate injection against the channel-charge estimate

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set caseDir [file join $root tests cases]
set runDir [file join $root build tests inject]
source [file join $root tests common.tcl]

# A 30 % tolerance catches a factor of 2 either way and leaves room for the even split of channel charge, which holds only roughly at 100 ps edges.
set tolerance 0.30

# Read a model parameter from showmod output
proc readModelParameter {text instance parameter} {
    set current ""
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*model\s+([^:\s]+):} $line -> current]} {
            continue
        }
        if {$current eq $instance && [regexp {^\s*(\S+)\s+(\S+)\s*$} $line -> name value]
                && $name eq $parameter} {
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        error "model parameter $parameter of $instance is missing"
    }
    set value [lindex $values 0]
    if {![regexp $::numberPattern $value]} {
        error "model parameter $parameter of $instance is not a number: '$value'"
    }
    return [expr {double($value)}]
}

# Refuse an operating-point value outside its physical range
#
# ngspice repeats the last value for a misspelt instance parameter, so a
# wrong name shows up as a value of another kind, such as a length for a
# capacitance.
set ranges {
    weff {1e-7 1e-5} leff {5e-8 2e-6} vgs {0 2} vth {0.1 1.5} cgdo {1e-18 1e-14}
    toxe {1e-9 1e-8} epsrox {3 5} supply {1.5 2.1}
}
proc plausible {name value} {
    set kind [lindex [split $name _] end]
    lassign [dict get $::ranges $kind] low high
    if {abs($value) < $low || abs($value) > $high} {
        error "$name = $value is outside the range of a $kind ($low to $high)"
    }
    return $value
}

# Estimate the charge left on side A, in fC
proc estimateCharge {text} {
    set epsilon0 8.8541878e-12
    set charge 0.0
    set parts {}
    foreach {device instance sign} {nfet xgate.xmn -1 pfet xgate.xmp 1} {
        set width [plausible ${device}_weff [readFigure $text ${device}_weff]]
        set length [plausible ${device}_leff [readFigure $text ${device}_leff]]
        set vgs [plausible ${device}_vgs [readFigure $text ${device}_vgs]]
        set vth [plausible ${device}_vth [readFigure $text ${device}_vth]]
        set toxe [plausible ${device}_toxe [readModelParameter $text $instance toxe]]
        set epsrox [plausible ${device}_epsrox [readModelParameter $text $instance epsrox]]
        set cox [expr {$epsrox * $epsilon0 / $toxe}]
        set overdrive [expr {max(0.0, $vgs - $vth)}]
        set half [expr {$sign * 0.5 * $width * $length * $cox * $overdrive * 1e15}]
        dict set parts $device $half
        set charge [expr {$charge + $half}]
    }
    return [list $charge $parts]
}

# Add the overlap feedthrough on side A, in fC
proc estimateOverlapCharge {text} {
    # Take the overlap from the instance's cgdo, because ngspice folds the fringe cf and the bias-dependent cgdl into it, which the model's bare cgdo times the width leaves out.
    foreach device {nfet pfet} {
        set overlap($device) [plausible ${device}_cgdo [readFigure $text ${device}_cgdo]]
    }
    set swing [plausible supply [readFigure $text supply]]
    lassign [estimateCharge $text] charge parts
    foreach {device sign} {nfet -1 pfet 1} {
        set feedthrough [expr {$sign * $overlap($device) * $swing * 1e15}]
        dict set parts ${device}_overlap $feedthrough
        set charge [expr {$charge + $feedthrough}]
    }
    return [list $charge $parts]
}

proc benchDeck {root} {
    set text "* Injection bench at tt\n"
    append text $::libraryLine
    foreach cell {amret_tgate_n amret_tgate_a amret_tgate_s amret_tgate_u} {
        append text ".include [file join $root cells $cell.spice]\n"
    }
    append text ".param vdd=1.8\n.temp 27\n"
    append text ".include [file join $root benches tgate_inject.sp]\n"
    return $text
}

proc operatingPointDeck {root} {
    set text "* Closed gate at 0.6 V\n"
    append text $::libraryLine
    append text ".include [file join $root cells amret_tgate_n.spice]\n"
    append text {.param vdd=1.8
.temp 27
Vdd vdd 0 {vdd}
Vlevel a 0 0.6
xgate a a vdd 0 vdd 0 amret_tgate_n

.control
op
foreach parameter vgs vth weff leff cgdo
  let value = @m.xgate.xmn.msky130_fd_pr__nfet_01v8[$parameter]
  echo "nfet_$parameter = $&value"
  let value = @m.xgate.xmp.msky130_fd_pr__pfet_01v8[$parameter]
  echo "pfet_$parameter = $&value"
end
let supply = v(vdd)
echo "supply = $&supply"
showmod m.xgate.xmn.msky130_fd_pr__nfet_01v8 : toxe epsrox
showmod m.xgate.xmp.msky130_fd_pr__pfet_01v8 : toxe epsrox
.endc

.end
}
    return $text
}

test inject-read-figure {a figure is read from bench output} -body {
    puts "reading a figure from a bench log"
    readFigure [readFile [file join $caseDir inject_good.txt]] none_ideal_held_low
} -result -0.340105

test inject-missing-figure {a bench log without the figure is an error} -body {
    puts "reading a bench log that stops before its figures"
    readFigure [readFile [file join $caseDir inject_missing.txt]] none_ideal_held_low
} -returnCodes error -result "figure none_ideal_held_low is missing"

test inject-garbled-figure {a figure that is not a number is an error} -body {
    puts "reading a bench log with an empty figure"
    readFigure [readFile [file join $caseDir inject_garbled.txt]] none_ideal_held_low
} -returnCodes error -result "figure none_ideal_held_low is not a number: ''"

test inject-missing-model {an operating point without toxe is an error} -body {
    puts "estimating from an operating point without the model parameters"
    estimateCharge [readFile [file join $caseDir inject_op_missing.txt]]
} -returnCodes error -result "model parameter toxe of xgate.xmn is missing"

test inject-estimate {the estimate follows W L Cox (Vgs - Vth) with the sign of each carrier} -body {
    puts "estimating from a written operating point"
    lassign [estimateCharge [readFile [file join $caseDir inject_op.txt]]] charge parts
    format "%.4f %.4f %.4f" $charge [dict get $parts nfet] [dict get $parts pfet]
} -result "-0.1000 -0.2000 0.1000"

test inject-past-high {a value just past the tolerance above the estimate fails} -body {
    puts "comparing -0.2 fC against 1.301 times it"
    withinTolerance [expr {-0.2 * (1 + $tolerance + 0.001)}] -0.2 $tolerance
} -result 0

test inject-past-low {a value just past the tolerance below the estimate fails} -body {
    puts "comparing -0.2 fC against 0.699 times it"
    withinTolerance [expr {-0.2 * (1 - $tolerance - 0.001)}] -0.2 $tolerance
} -result 0

test inject-inside {values just inside the tolerance pass} -body {
    puts "comparing -0.2 fC against 1.299 and 0.701 times it"
    list [withinTolerance [expr {-0.2 * (1 + $tolerance - 0.001)}] -0.2 $tolerance] \
        [withinTolerance [expr {-0.2 * (1 - $tolerance + 0.001)}] -0.2 $tolerance]
} -result {1 1}

test inject-garbled-value {a comparison of a value that is not a number is an error} -body {
    puts "comparing an empty value"
    withinTolerance "" -0.2 $tolerance
} -returnCodes error -result "not a number: ''"

test inject-hand-calculation {the bare gate at tt leaves the estimated charge at 0.6 V} -body {
    file mkdir $runDir

    puts "running the injection bench at tt in $runDir"
    set benchPath [file join $runDir inject.sp]
    writeFile $benchPath [benchDeck $root]
    set simulated [readFigure [runNgspice $benchPath] none_ideal_held_low]

    puts "running the operating point of the closed gate at 0.6 V"
    set pointPath [file join $runDir point.sp]
    writeFile $pointPath [operatingPointDeck $root]
    lassign [estimateCharge [runNgspice $pointPath]] estimate parts

    puts [format "simulated %.4f fC, estimated %.4f fC (nfet %.4f, pfet %.4f), ratio %.2f" \
        $simulated $estimate [dict get $parts nfet] [dict get $parts pfet] [expr {$simulated / $estimate}]]
    withinTolerance $simulated $estimate $tolerance
} -result 1

test inject-overlap-estimate {the fuller estimate adds the overlap of each device times the swing} -body {
    puts "estimating with overlap from a written operating point"
    lassign [estimateOverlapCharge [readFile [file join $caseDir inject_overlap_op.txt]]] charge parts
    format "%.4f %.4f %.4f %.4f %.4f" $charge [dict get $parts nfet] [dict get $parts pfet] \
        [dict get $parts nfet_overlap] [dict get $parts pfet_overlap]
} -result "-0.2800 -0.2000 0.1000 -0.3600 0.1800"

test inject-overlap-missing {an operating point without the overlap is an error} -body {
    puts "estimating with overlap from an operating point that does not print cgdo"
    estimateOverlapCharge [readFile [file join $caseDir inject_overlap_missing.txt]]
} -returnCodes error -result "figure nfet_cgdo is missing"

test inject-overlap-garbled {an overlap that is not a number is an error} -body {
    puts "estimating with overlap from an operating point with an empty cgdo"
    estimateOverlapCharge [readFile [file join $caseDir inject_overlap_garbled.txt]]
} -returnCodes error -result "figure nfet_cgdo is not a number: ''"

test inject-overlap-repeated {an overlap that repeats the length before it is an error} -body {
    puts "estimating with overlap from an operating point whose cgdo repeats leff"
    estimateOverlapCharge [readFile [file join $caseDir inject_overlap_repeated.txt]]
} -returnCodes error -match glob -result "nfet_cgdo = * is outside the range of a cgdo*"

test inject-plausible-edges {values at the edges of a range pass, and just past them fail} -body {
    list [plausible nfet_vth 0.1] [plausible nfet_vth -1.5] \
        [catch {plausible nfet_vth 0.099}] [catch {plausible nfet_vth 1.501}]
} -result {0.1 -1.5 1 1}

test inject-overlap-past-high {a value just past the tolerance above the fuller estimate fails} -body {
    puts "comparing the written fuller estimate against 1.301 times it"
    set estimate [lindex [estimateOverlapCharge [readFile [file join $caseDir inject_overlap_op.txt]]] 0]
    withinTolerance [expr {$estimate * (1 + $tolerance + 0.001)}] $estimate $tolerance
} -result 0

test inject-overlap-past-low {a value just past the tolerance below the fuller estimate fails} -body {
    puts "comparing the written fuller estimate against 0.699 times it"
    set estimate [lindex [estimateOverlapCharge [readFile [file join $caseDir inject_overlap_op.txt]]] 0]
    withinTolerance [expr {$estimate * (1 - $tolerance - 0.001)}] $estimate $tolerance
} -result 0

test inject-overlap-hand-calculation {the bare gate at tt leaves the channel and overlap estimate at 0.6 V} -body {
    file mkdir $runDir

    puts "running the injection bench at tt in $runDir"
    set benchPath [file join $runDir inject_overlap.sp]
    writeFile $benchPath [benchDeck $root]
    set simulated [readFigure [runNgspice $benchPath] none_ideal_held_low]

    puts "running the operating point of the closed gate at 0.6 V"
    set pointPath [file join $runDir point_overlap.sp]
    writeFile $pointPath [operatingPointDeck $root]
    lassign [estimateOverlapCharge [runNgspice $pointPath]] estimate parts

    puts [format "simulated %.4f fC, estimated %.4f fC (nfet channel %.4f, pfet channel %.4f, nfet overlap %.4f, pfet overlap %.4f), ratio %.2f" \
        $simulated $estimate [dict get $parts nfet] [dict get $parts pfet] \
        [dict get $parts nfet_overlap] [dict get $parts pfet_overlap] [expr {$simulated / $estimate}]]
    withinTolerance $simulated $estimate $tolerance
} -result 1

cleanupTests
