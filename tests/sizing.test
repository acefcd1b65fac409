# Sizing script procedures and derivations

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests common.tcl]
source [file join $root sizing sizing.tcl]
source [file join $root sizing derivations.tcl]
set sizing::runRoot [file join $root build tests sizing]
set limits [file join $root signoff amret.limits.toml]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# Figures of an ngspice log
test sizing-figures-good {both figures are read and v(out) is not taken as one} -body {
    set figures [sizing::figures [readFile [file join $cases sizing_good.log]]]
    list [sizing::figure $figures shared_fc] [sizing::figure $figures final_v] [dict size $figures]
} -result {91.6023 0.86667 2}

test sizing-figures-missing {a figure that the log does not print stops} -body {
    sizing::figure [sizing::figures [readFile [file join $cases sizing_good.log]]] dt_ns lag
} -returnCodes error -result {figure dt_ns of lag is missing}

test sizing-figures-garbled {a value that is not a number stops} -body {
    sizing::figure [sizing::figures [readFile [file join $cases sizing_garbled.log]]] shared_fc
} -returnCodes error -result {figure shared_fc is garbled: '9.16e-14.2'}

test sizing-figures-nan {nan is not a number} -body {
    sizing::figure [sizing::figures [readFile [file join $cases sizing_garbled.log]]] final_v
} -returnCodes error -result {figure final_v is garbled: 'nan'}

test sizing-figures-twice {a figure printed twice stops} -body {
    sizing::figure [sizing::figures [readFile [file join $cases sizing_twice.log]]] shared_fc
} -returnCodes error -result {figure shared_fc is garbled: printed twice}

test sizing-figures-empty {an empty log gives no figures} -body {
    dict size [sizing::figures ""]
} -result 0

# Comparisons, each just inside and just past its tolerance, in both orders
foreach {name computed simulated kind bar outcome} {
    relative-inside-high 1.0199 1.0 relative 0.02 ok
    relative-past-high 1.0201 1.0 relative 0.02 error
    relative-inside-low 0.9801 1.0 relative 0.02 ok
    relative-past-low 0.9799 1.0 relative 0.02 error
    relative-swapped-inside 1.0 1.0199 relative 0.02 ok
    relative-swapped-past 1.0 1.0205 relative 0.02 error
    relative-negative-inside -1.0199 -1.0 relative 0.02 ok
    relative-negative-past -1.0201 -1.0 relative 0.02 error
    db-inside-high 30.55 30.06 db 0.5 ok
    db-past-high 30.57 30.06 db 0.5 error
    db-inside-low 29.57 30.06 db 0.5 ok
    db-past-low 29.55 30.06 db 0.5 error
    db-swapped-past 30.06 30.57 db 0.5 error
    lag-inside 71.9 70.0 db 2.0 ok
    lag-past 72.1 70.0 db 2.0 error
    lag-swapped-inside 70.0 71.9 db 2.0 ok
    lag-swapped-past 70.0 72.1 db 2.0 error
    finite-inside 1.049e-3 1.0e-3 relative 0.05 ok
    finite-past 1.051e-3 1.0e-3 relative 0.05 error
    finite-swapped-inside 1.0e-3 1.0515e-3 relative 0.05 ok
    finite-swapped-past 1.0e-3 1.0530e-3 relative 0.05 error
    gain-inside 82.19 82.0 db 0.2 ok
    gain-past 82.21 82.0 db 0.2 error
    gain-swapped-inside 82.0 82.19 db 0.2 ok
    gain-swapped-past 82.0 82.21 db 0.2 error
    offset-inside 44.9e-6 36.0e-6 relative 0.25 ok
    offset-past 45.1e-6 36.0e-6 relative 0.25 error
    offset-swapped-inside 36.0e-6 47.9e-6 relative 0.25 ok
    offset-swapped-past 36.0e-6 48.1e-6 relative 0.25 error
} {
    test sizing-compare-$name "comparison $name" -body {
        if {[catch {sizing::compare $name $computed $simulated $bar $kind} message]} {
            if {![string match "comparison outside its tolerance, $name: computed*" $message]} {
                error "unexpected message: $message"
            }
            set message error
        } else {
            set message ok
        }
        set message
    } -result $outcome
}

test sizing-compare-names-both {the stop names the computed and the simulated figure} -body {
    sizing::compare "shared charge (C)" 1.03e-13 1.0e-13 0.02
} -returnCodes error -match glob -result {*computed 1.03e-13, ngspice 1e-13, difference +3.00 %*}

test sizing-compare-listed-miss {a listed miss is kept and does not stop} -body {
    set sizing::misses {}
    sizing::compare printed 42.10 30.06 0.5 db "the printed form"
    list [llength $sizing::misses] [string match {printed: the printed form, computed 42.1, ngspice 30.06, difference +12.04 dB} [lindex $sizing::misses 0]]
} -result {1 1}

test sizing-compare-zero {a simulated zero has no relative tolerance} -body {
    sizing::compare zero 1.0 0.0 0.02
} -returnCodes error -result {zero: a simulated figure of zero has no relative tolerance}

test sizing-compare-garbled {a computed figure that is not a number stops} -body {
    sizing::compare garbled 1.0x 1.0 0.02
} -returnCodes error -result {garbled: '1.0x' is not a number}

test sizing-compare-kind {an unknown kind stops} -body {
    sizing::compare kind 1.0 1.0 0.02 percent
} -returnCodes error -result {kind: unknown kind of comparison percent}

# Statistics
test sizing-sigma-hand {sample sigma of 1, 2, 3, 4 is sqrt(5/3)} -body {
    format %.6f [sizing::sigma {4 1 3 2}]
} -result [format %.6f [expr {sqrt(5.0 / 3)}]]

test sizing-sigma-one {one value has no sigma} -body {
    sizing::sigma {1.0}
} -returnCodes error -result {a sigma needs two values or more, got 1}

test sizing-sigma-garbled {a sample that is not a number stops} -body {
    sizing::sigma {1.0 two 3.0}
} -returnCodes error -result {'two' is not a number}

# Corners of the locked limits file
test sizing-corners-locked {the five corners, with the slow corner's passives} -body {
    set corners [sizing::corners $limits]
    list [dict keys $corners] [dict get $corners ss vdd] [dict get $corners ss temp] \
        [dict get $corners ss res] [dict get $corners ff cap] [dict get $corners tt cap]
} -result {{tt ss ff fs sf} 1.62 125 high low nom}

test sizing-corners-garbled {a supply that is not a number stops} -body {
    sizing::corners [file join $cases sizing_corners_garbled.toml]
} -returnCodes error -match glob -result {corner tt has vdd 1.8v, not a number}

test sizing-corners-no-temp {a corner without a temperature stops} -body {
    sizing::corners [file join $cases sizing_corners_no_temp.toml]
} -returnCodes error -match glob -result {a corner in * has no temp}

test sizing-corners-bad-cap {an unknown capacitor corner stops} -body {
    sizing::corners [file join $cases sizing_corners_bad_cap.toml]
} -returnCodes error -result {corner ss has cap highest}

test sizing-corners-missing {a missing limits file stops} -body {
    sizing::corners [file join $cases sizing_no_such_file.toml]
} -returnCodes error -match glob -result {cannot read *}

# MIM unit from the kit's parameters
test sizing-mim-nominal {2 fF/um2 on 10.15 um x 10.15 um is 206.045 fF} -body {
    set parameters [sizing::mimParameters nom]
    format %.4f [expr {[sizing::mimCapacitance $parameters 10 10] * 1e15}]
} -result 206.0450

test sizing-mim-high {2.23 fF/um2 on 10.245 um x 10.245 um at high capacitance} -body {
    set parameters [sizing::mimParameters high]
    format %.3f [expr {[sizing::mimCapacitance $parameters 10 10] * 1e15}]
} -result 234.061

test sizing-mim-garbled {a garbled area parameter stops} -body {
    sizing::mimParameters nom [file join $cases sizing_cap_garbled.spice]
} -returnCodes error -match glob -result {sw_cap_mim_ca in * is not a number: 2e-15x, 0.0}

test sizing-mim-missing {a missing edge parameter stops} -body {
    sizing::mimParameters nom [file join $cases sizing_cap_missing.spice]
} -returnCodes error -match glob -result {no sw_cap_mim_dw in *}

# Derivations against hand figures
test sizing-derive-share {1 pF and 3 pF at 0.8 V apart share 0.6 pC} -body {
    format %.4e [derive::sharedCharge 1e-12 3e-12 1.3 0.5]
} -result 6.0000e-13

test sizing-derive-share-sense {the charge changes sign with the levels} -body {
    format %.4e [derive::sharedCharge 3e-12 1e-12 0.5 1.3]
} -result -6.0000e-13

test sizing-derive-finite {(1 + 2)/50 and (1 + 2)/50^2} -body {
    list [format %.6f [derive::finiteGainError 2 50 1]] [format %.6f [derive::finiteGainError 2 50 2]]
} -result {0.060000 0.001200}

test sizing-derive-finite-order {no third order} -body {
    derive::finiteGainError 2 50 3
} -returnCodes error -result {no finite-gain error of order 3}

test sizing-derive-sequential {1/(2 tan) and 2/tan at 20 kHz and 100 kHz} -body {
    set values {}
    foreach frequency {1e3 20e3 100e3} {
        foreach form {derived printed} {
            lappend values [format %.2f [derive::sequentialCmrr $frequency 500e-9 $form]]
        }
    }
    set values
} -result {56.08 68.12 30.06 42.10 16.06 28.10}

test sizing-derive-dc-gain {30 (400 + 20 + 1) is 82.03 dB, and Cvi1 = Cs takes 6.02 dB off} -body {
    list [format %.2f [sizing::db [derive::dcGain 20 30 1.24e-12 0]]] \
        [format %.2f [sizing::db [derive::dcGain 20 30 1.24e-12 1.24e-12]]]
} -result {82.03 76.01}

test sizing-derive-noise {2 kT/C of 2.47 pF at 27 C is 57.93 uV, 57.93 nV/rtHz held at 2 MHz} -body {
    lassign [derive::sampledNoise 2.47e-12 2.47e-12 27 500e-9] rms density
    list [format %.2f [expr {$rms * 1e6}]] [format %.2f [expr {$density * 1e9}]]
} -result {57.93 57.93}

test sizing-derive-noise-unequal {kT/C1 + kT/C2 with 1 pF and 3 pF, in both orders} -body {
    set one [lindex [derive::sampledNoise 1e-12 3e-12 27 500e-9] 0]
    set other [lindex [derive::sampledNoise 3e-12 1e-12 27 500e-9] 0]
    list [format %.3f [expr {$one * 1e6}]] [format %.3f [expr {$other * 1e6}]]
} -result [lrepeat 2 [format %.3f [expr {sqrt(1.380649e-23 * 300.15 * (1 / 1e-12 + 1 / 3e-12)) * 1e6}]]]

# ngspice runs through the script's own procedure
set typical [dict get [sizing::corners $limits] tt]

test sizing-simulate-figure {a deck's figure comes back with its parameter} -body {
    set figures [sizing::simulate test_figure sizing_figure $typical params {level 0.7} \
        source [file join $cases sizing_figure.sp]]
    format %.3f [sizing::figure $figures twice_v]
} -result 1.400

test sizing-simulate-silent {a deck that prints no figure stops} -body {
    sizing::simulate test_silent sizing_silent $typical source [file join $cases sizing_silent.sp]
} -returnCodes error -match glob -result {ngspice printed no figures for test_silent*}

test sizing-simulate-broken {an ngspice error stops, although the deck would print} -body {
    sizing::simulate test_broken sizing_broken $typical source [file join $cases sizing_broken.sp]
} -returnCodes error -match glob -result {ngspice failed on test_broken*}

test sizing-simulate-no-deck {a missing deck stops} -body {
    sizing::simulate test_none sizing_none $typical source [file join $cases sizing_none.sp]
} -returnCodes error -match glob -result {no deck *}

test sizing-simulate-no-cell {a missing cell netlist stops before ngspice runs} -body {
    sizing::simulate test_cell sizing_figure $typical cells amret_nokit \
        source [file join $cases sizing_figure.sp]
} -returnCodes error -result {no netlist cells/amret_nokit.spice}

test sizing-simulate-no-process {a process that the kit does not have stops} -body {
    sizing::simulate test_kit sizing_figure [dict replace $typical process nokit] \
        source [file join $cases sizing_figure.sp]
} -returnCodes error -result {the kit has no combined/continuous/parameters_fet_nokit.spice}

# Lag model
set lagPoint {gm1 260.7e-6 gm2 391.1e-6 gm3 260.7e-6 gds1 1.413e-6 gds3 1.413e-6 gds_load1 0.1225e-6
    gds_load3 0.1225e-6 cgg_a1 259.6e-15 c_gd1 6.12e-15 c_vu1 7.3e-15 c_vi2 389e-15 c_vref 179e-15 c_out 11.2e-15}
set lagCaps {c1 2.47e-12 c2 2.47e-12 ct 1.24e-12 ch 1.24e-12 cf 1.24e-12 load 5e-12 series 0}
set lagEdges {period 500e-9 track 238e-9 hold 259.5e-9 lead 2.5e-9 reset 246e-9}

test sizing-lag-series {a resistor in series with C2 moves dt by exactly R C2} -body {
    set without [dict get [derive::lagDifference $lagCaps $lagPoint $lagEdges] dt]
    set with [dict get [derive::lagDifference [dict replace $lagCaps series 4000] $lagPoint $lagEdges] dt]
    format %.3f [expr {($with - $without) * 1e9}]
} -result -9.880

test sizing-lag-terms {A1 and A3 terms by hand: C1 (1 + Cvu1/Ch)/gm1 and C2/(gm3 + gds3 + gds of the load)} -body {
    set terms [derive::lagDifference $lagCaps $lagPoint $lagEdges]
    list [format %.3f [expr {[dict get $terms a1] * 1e9}]] [format %.3f [expr {[dict get $terms a3] * 1e9}]]
} -result [list [format %.3f [expr {2.47e-12 * (1 + 7.3 / 1240) / 260.7e-6 * 1e9}]] \
    [format %.3f [expr {-2.47e-12 / (260.7e-6 + 1.5355e-6) * 1e9}]]]

test sizing-lag-sum {dt is the sum of its terms} -body {
    set terms [derive::lagDifference $lagCaps $lagPoint $lagEdges]
    set sum 0.0
    foreach name {a1 a3 vu1 gd input ramp hold a2 reset} {
        set sum [expr {$sum + [dict get $terms $name]}]
    }
    expr {abs($sum - [dict get $terms dt]) < 1e-15}
} -result 1

test sizing-lag-missing {a missing operating-point figure stops} -body {
    derive::lagDifference $lagCaps [dict remove $lagPoint c_gd1] $lagEdges
} -returnCodes error -result {key "c_gd1" not known in dictionary}

test sizing-miller {the gate-drain capacitance counts A1 + 1 times} -body {
    format %.1f [expr {[derive::inputCapacitance 20e-15 6e-15 20] * 1e15}]
} -result 146.0

# Generated sizes file
set sizesFile [file join $root build tests sizing sizes_case.tcl]
file mkdir [file dirname $sizesFile]

test sizing-write-new {a new file is written and reads back} -body {
    file delete $sizesFile
    set written [sizing::writeSizes $sizesFile {"Array" {c1_units 12 array plain}}]
    source $sizesFile
    list $written $sizes(c1_units) $sizes(array)
} -result {1 12 plain}

test sizing-write-same {the same sizes leave the file and its time alone} -body {
    file mtime $sizesFile 1000000000
    set written [sizing::writeSizes $sizesFile {"Array" {c1_units 12 array plain}}]
    list $written [file mtime $sizesFile]
} -result {0 1000000000}

test sizing-write-changed {a changed size rewrites the file} -body {
    sizing::writeSizes $sizesFile {"Array" {c1_units 16 array plain}}
} -result 1

test sizing-write-bad-name {a size name with capitals stops} -body {
    sizing::writeSizes $sizesFile {"Array" {C1_units 12}}
} -returnCodes error -result {size name 'C1_units' is not a plain lower-case name}

test sizing-write-two-words {a size of two words stops} -body {
    sizing::writeSizes $sizesFile {"Array" {array {plain stacked}}}
} -returnCodes error -result {size array is not one word: 'plain stacked'}

# Lag deck against a known lag
#
# A resistor in series with C2 delays the V2 path by R C2, so the deck must
# read a lag smaller by that much, with its sign.
test sizing-lag-deck-resistor {4 kOhm in series with C2 moves the lag by -R C2 within 3 %} -body {
    set unitCap [sizing::mimCapacitance [sizing::mimParameters nom] 10 10]
    set caps [dict create c1 [expr {12 * $unitCap}] c2 [expr {12 * $unitCap}] ct [expr {6 * $unitCap}] \
        ch [expr {6 * $unitCap}] cf [expr {6 * $unitCap}] cload 5e-12 periods 12 settle 0.1 frequency 1e3]
    set lags {}
    foreach resistor {1e-3 4000} {
        set figures [sizing::simulate test_lag_$resistor lag $typical params [dict merge $caps [list rc2 $resistor]] \
            cells amret_gain_core includes sizing/switches_ideal.inc]
        lappend lags [expr {[sizing::figure $figures dt_ns] * 1e-9}]
    }
    set expected [expr {-4000 * [dict get $caps c2]}]
    set moved [expr {[lindex $lags 1] - [lindex $lags 0]}]
    list [expr {[lindex $lags 0] > 0}] [expr {abs($moved - $expected) <= 0.03 * abs($expected)}]
} -result {1 1}

# Known weaknesses of the derivations, kept as listed misses
test sizing-cmrr-printed {the thesis's printed form 2/tan(pi f T/2) against the sequential integrator at 20 kHz} -body {
    set figures [sizing::simulate test_cmrr_printed cmrr_sequential $typical params {freq 20e3}]
    sizing::compare "printed form at 20 kHz (dB)" [derive::sequentialCmrr 20e3 500e-9 printed] \
        [sizing::figure $figures cmrr_db] 0.5 db
} -match glob -result *

test sizing-lag-light-load {the hand lag model at ss with 1 pF on OUT, where the phase-1 mode through C1 is slow} -body {
    set slow [dict get [sizing::corners $limits] ss]
    set figures [sizing::simulate test_lag_op core_op $slow cells amret_gain_core]
    set point {}
    foreach name $derive::operatingFigures {
        dict set point $name [sizing::figure $figures $name]
    }
    set unitCap [sizing::mimCapacitance [sizing::mimParameters high] 10 10]
    set caps [dict create c1 [expr {12 * $unitCap}] c2 [expr {12 * $unitCap}] ct [expr {6 * $unitCap}] \
        ch [expr {6 * $unitCap}] cf [expr {6 * $unitCap}]]
    set computed [dict get [derive::lagDifference [dict merge $caps {load 1e-12 series 0}] $point \
        {period 500e-9 track 238e-9 hold 259.5e-9 lead 2.5e-9 reset 246e-9}] dt]
    set figures [sizing::simulate test_lag lag $slow params [dict merge $caps {cload 1e-12 rc2 1e-3 periods 12 settle 0.1 frequency 1e3}] \
        cells amret_gain_core includes sizing/switches_ideal.inc]
    set simulated [expr {[sizing::figure $figures dt_ns] * 1e-9}]
    sizing::compare "lag at ss with 1 pF (dB)" [sizing::db [expr {1 / $computed}]] [sizing::db [expr {1 / $simulated}]] 2.0 db
} -match glob -result *

# The committed sizes are the ones that the script writes
test sizing-sizes-current {sizing/sizes.tcl equals the committed file} -body {
    set path [file join $root sizing sizes.tcl]
    if {![file exists $path]} {
        error "no sizing/sizes.tcl"
    }
    set first [lindex [split [readFile $path] \n] 0]
    if {![string match "*Generated by sizing/size.tcl*" $first]} {
        error "sizing/sizes.tcl does not say that it is generated: $first"
    }
    if {[catch {exec git -C $root diff --quiet HEAD -- sizing/sizes.tcl} message]} {
        error "sizing/sizes.tcl differs from the committed file, or git cannot tell: $message"
    }
    if {[catch {exec git -C $root ls-files --error-unmatch sizing/sizes.tcl} message]} {
        error "sizing/sizes.tcl is not committed: $message"
    }
    set ok 1
} -result 1

cleanupTests
