#!/usr/bin/env tclsh
# Sizing of the CDS op-amp

set here [file dirname [file normalize [info script]]]
source [file join $here sizing.tcl]
source [file join $here derivations.tcl]
lappend auto_path [file join $sizing::root lib]
package require amret

set output [file join $here sizes.tcl]
foreach {flag value} $argv {
    switch -- $flag {
        --output {set output $value}
        default {error "unknown option $flag, use --output FILE"}
    }
}

set corners [sizing::corners [file join $sizing::root signoff amret.limits.toml]]
foreach name {tt ss ff fs sf} {
    if {![dict exists $corners $name]} {
        error "the limits file has no corner $name"
    }
}
set typical [dict get $corners tt]
set started [clock milliseconds]

# Fixed inputs
#
# The clock generator's worst current is the ff figure of the sign-off
# bench clockgen (2026-12-24), which runs after this script.
set period 500e-9
set unit {w 10 l 10}
set unitPositionArea 144.1
set cellAreas {amret_gain_core 2204 amret_clockgen 2108 amret_tgate_a 46.2 amret_tgate_s 46.2
    amret_tgate_u 54.0 amret_tgate_n 44.9}
set switchCells {amret_tgate_a amret_tgate_a amret_tgate_u amret_tgate_a amret_tgate_s amret_tgate_a amret_tgate_n}
set clockCurrent 14.0e-6
set pairWidth 6
set pairLength 2
set budget {offset 170e-6 systematic 50e-6 vio_a1 10e-6 lag 16e-9 current 85e-6 area 17500
    a1_loop 35e-9 a2_loop 40e-9}
set tolerance {charge 0.02 finite 0.05 dc_gain 0.2 cmrr 0.5 offset 0.25 lag 2.0}

sizing::say "== sizing of the CDS op-amp"

# Unit capacitance at every corner
set mim {}
foreach name [dict keys $corners] {
    set parameters [sizing::mimParameters [dict get $corners $name cap]]
    dict set mim $name [sizing::mimCapacitance $parameters [dict get $unit w] [dict get $unit l]]
}
sizing::say [format "unit cap_mim_m3_1 of %g um x %g um: %.2f fF at tt" \
    [dict get $unit w] [dict get $unit l] [expr {[dict get $mim tt] * 1e15}]]

# Shared charge (section 2.5, equation 2.15)
sizing::say "== shared charge of two precharged capacitors"
set share {c1_w 10 c1_l 10 c2_w 10 c2_l 20 v1 1.3 v2 0.5}
set parameters [sizing::mimParameters nom]
set shareC1 [sizing::mimCapacitance $parameters [dict get $share c1_w] [dict get $share c1_l]]
set shareC2 [sizing::mimCapacitance $parameters [dict get $share c2_w] [dict get $share c2_l]]
set shareComputed [derive::sharedCharge $shareC1 $shareC2 [dict get $share v1] [dict get $share v2]]
set figures [sizing::simulate charge_share charge_share $typical params $share cells amret_tgate_s]
set shareSimulated [expr {[sizing::figure $figures shared_fc charge_share] * 1e-15}]
sizing::compare "shared charge (C)" $shareComputed $shareSimulated [dict get $tolerance charge]

# Finite-gain errors (sections 2.2.1 and 2.2.2)
sizing::say "== finite-gain error of the amplifiers of figures 2.7 and 2.9"
set finite {c1 2e-12 c2 1e-12 ch 1e-12 vs 0.2}
foreach gain {50 200} {
    set figures [sizing::simulate finite_gain_$gain finite_gain $typical params [dict merge $finite [list gain $gain]]]
    set ratio [expr {[dict get $finite c1] / [dict get $finite c2]}]
    foreach {form order figure} {plain 1 error_plain hold 2 error_hold} {
        set computed [derive::finiteGainError $ratio $gain $order]
        set simulated [sizing::figure $figures $figure finite_gain_$gain]
        sizing::compare "finite-gain error, $form, A = $gain" $computed $simulated [dict get $tolerance finite]
    }
}

# Sequential-sampling CMRR (section 2.4.1)
sizing::say "== CMRR of sequential sampling"
foreach frequency {1e3 20e3 100e3} {
    set derived [derive::sequentialCmrr $frequency $period derived]
    set printed [derive::sequentialCmrr $frequency $period printed]
    sizing::say [format "  %g kHz: %.2f dB derived, %.2f dB as printed" [expr {$frequency / 1e3}] $derived $printed]
}
foreach frequency {20e3 100e3} {
    set key [expr {int($frequency)}]
    set figures [sizing::simulate cmrr_sequential_$key cmrr_sequential $typical params [list freq $frequency]]
    set simulated [sizing::figure $figures cmrr_db cmrr_sequential_$key]
    set derived [derive::sequentialCmrr $frequency $period derived]
    set printed [derive::sequentialCmrr $frequency $period printed]
    sizing::compare "sequential CMRR at [expr {$frequency / 1e3}] kHz (dB)" $derived $simulated \
        [dict get $tolerance cmrr] db
    sizing::compare "sequential CMRR as printed at [expr {$frequency / 1e3}] kHz (dB)" $printed $simulated \
        [dict get $tolerance cmrr] db "the printed form 2/tan(pi f T/2) of section 2.4.1"
}

proc values {mim corner units stack} {
    set result {}
    foreach name {c1 c2 ct ch cf} {
        dict set result $name [expr {$stack * [dict get $units $name] * [dict get $mim $corner]}]
    }
    dict set result cs [derive::series [dict get $result c1] [dict get $result c2]]
    return $result
}

# Stage operating points at every corner
sizing::say "== operating points of the gain core"
set operating {}
foreach name [dict keys $corners] {
    set figures [sizing::simulate core_op_$name core_op [dict get $corners $name] cells amret_gain_core]
    set point {}
    foreach figure $derive::operatingFigures {
        dict set point $figure [sizing::figure $figures $figure core_op_$name]
    }
    dict set operating $name $point
    sizing::say [format "  %s: A1 %.1f, A2 %.1f, gm1 %.1f uS, gm2 %.1f uS, supply %.2f uA" $name \
        [dict get $point a1] [dict get $point a2] [expr {[dict get $point gm1] * 1e6}] \
        [expr {[dict get $point gm2] * 1e6}] [dict get $point idd_ua]]
}

# Offset sigma from the kit's mismatch models
#
# Each side of the dummy-side table leaves a charge whose sigma is the
# devices' threshold sigma times their channel charge per volt, half of a
# main device's channel and the whole of a dummy's. S3's opening charge is
# left out, because vi1 floats once S4 has opened and S1 and S2 then reset
# a and c, and its closing residue counts at half weight.
sizing::say "== offset sigma over mismatch at tt"
set point [dict get $operating tt]
set level [dict get $point vsw1_v]
set figures [sizing::simulate device_sigma device_sigma $typical mismatch 1 params [list copies 40 vsum $level]]
proc deviceCharge {figures geometry} {
    return [expr {[sizing::figure $figures cch_${geometry}_ff device_sigma] * 1e-15 *
        [sizing::figure $figures sigma_vth_${geometry}_mv device_sigma] * 1e-3}]
}
# Dummies are listed side by side, the counted side first
set gate {main {nfet_0p84 pfet_1p68} dummy {nfet_0p42 pfet_0p84}}
set unitFinger {main {nfet_0p42 nfet_0p42 pfet_0p84 pfet_0p84} dummy {nfet_0p42 pfet_0p84 nfet_0p42 pfet_0p84}}
set sides [list \
    s6_vi1 1.0 sum $gate opening \
    s5_t 1.0 sum $gate opening \
    s4_t 1.0 sum $gate opening \
    s1_a 0.5 mid $gate opening \
    s2_c 0.5 mid $gate opening \
    s3_close 0.5 mid $unitFinger closing \
    s3_a 0.0 mid $unitFinger opening \
    s3_c 0.0 mid $unitFinger opening]
set chargeVariance 0.0
foreach {side weight where devices event} $sides {
    set variance 0.0
    foreach geometry [dict get $devices main] {
        set share [expr {$event eq "closing" ? 1.0 : 0.5}]
        set variance [expr {$variance + ($share * [deviceCharge $figures ${geometry}_$where]) ** 2}]
    }
    set dummies [dict get $devices dummy]
    if {$event eq "opening"} {
        set dummies [lrange $dummies 0 1]
    }
    foreach geometry $dummies {
        set variance [expr {$variance + [deviceCharge $figures ${geometry}_$where] ** 2}]
    }
    set chargeVariance [expr {$chargeVariance + $weight * $weight * $variance}]
    dict set sideSigma $side [expr {sqrt($variance)}]
}
set chargeSigma [expr {sqrt($chargeVariance)}]
set pairRatio [expr {8 * [sizing::figure $figures gm_load_pfet_us device_sigma] /
    (4 * [sizing::figure $figures gm_pair_nfet_us device_sigma])}]
set vioSigma [expr {sqrt(2.0) * sqrt(([sizing::figure $figures sigma_vth_pair_nfet_mv device_sigma] * 1e-3 / 2) ** 2 +
    ($pairRatio * [sizing::figure $figures sigma_vth_load_pfet_mv device_sigma] * 1e-3 / sqrt(8)) ** 2)}]
set vioA1Sigma [expr {$vioSigma / [dict get $point a1]}]

# Simulate the switch set and the pair over 40 samples
set capacitors [values $mim tt [dict create c1 12 c2 12 ct 6 ch 6 cf 6] 1]
set parameters [dict merge [dict filter $capacitors key c1 c2 ct ch cf] \
    [list copies 40 vsum $level cvi1 [expr {[dict get $point cgg_a1] - [dict get $point c_gd1]}]]]
set figures [sizing::simulate offset_sigma offset_sigma $typical mismatch 1 params $parameters \
    cells {amret_tgate_a amret_tgate_s amret_tgate_u}]
set totals {}
foreach side [dict keys $sideSigma] {
    dict set sideSamples $side {}
}
for {set copy 1} {$copy <= 40} {incr copy} {
    set total 0.0
    foreach {side weight where devices event} $sides {
        set charge [sizing::figure $figures q_${side}_$copy offset_sigma]
        dict lappend sideSamples $side $charge
        set total [expr {$total + $weight * $charge}]
    }
    lappend totals $total
}
set chargeSigmaSimulated [sizing::sigma $totals]
foreach side [dict keys $sideSigma] {
    sizing::say [format "  %-8s %.4f fC by hand, %.4f fC over 40 samples" $side \
        [expr {[dict get $sideSigma $side] * 1e15}] [expr {[sizing::sigma [dict get $sideSamples $side]] * 1e15}]]
}
set ratios {}
foreach seed {1 2 3 4} {
    set figures [sizing::simulate pair_sigma_$seed pair_sigma $typical mismatch 1 seed $seed \
        params {copies 10} cells amret_gain_core]
    for {set copy 1} {$copy <= 10} {incr copy} {
        lappend ratios [expr {[sizing::figure $figures vio_uv_$copy pair_sigma_$seed] * 1e-6 /
            [sizing::figure $figures a1_$copy pair_sigma_$seed]}]
    }
}
set vioA1SigmaSimulated [sizing::sigma $ratios]
set cs [dict get $capacitors cs]
set offsetComputed [expr {sqrt(($chargeSigma / $cs) ** 2 + $vioA1Sigma ** 2)}]
set offsetSimulated [expr {sqrt(($chargeSigmaSimulated / $cs) ** 2 + $vioA1SigmaSimulated ** 2)}]
sizing::say [format "  charge %.4f fC by hand, %.4f fC over 40 samples; Vio/A1 %.2f uV by hand, %.2f uV over 40 cores" \
    [expr {$chargeSigma * 1e15}] [expr {$chargeSigmaSimulated * 1e15}] [expr {$vioA1Sigma * 1e6}] \
    [expr {$vioA1SigmaSimulated * 1e6}]]
sizing::compare "offset sigma at Cs = [format %.3f [expr {$cs * 1e12}]] pF (V)" $offsetComputed $offsetSimulated \
    [dict get $tolerance offset]
if {max($vioA1Sigma, $vioA1SigmaSimulated) > [dict get $budget vio_a1]} {
    error [format "the pair leaves a Vio/A1 sigma of %.2f uV, over the %.0f uV budget" \
        [expr {1e6 * max($vioA1Sigma, $vioA1SigmaSimulated)}] [expr {1e6 * [dict get $budget vio_a1]}]]
}

# Choose the smallest array that holds the offset budget
#
# Cs/Cf = 1 ties Ct, Ch and Cf to half of C1, and the common-centroid
# array takes one capacitor with an odd count at most, so C1 steps by 4
# units. The larger of the two sigmas is used.
set chargeWorst [expr {max($chargeSigma, $chargeSigmaSimulated)}]
set vioWorst [expr {max($vioA1Sigma, $vioA1SigmaSimulated)}]
set chosenUnits 0
foreach count {4 8 12 16 20 24 28 32} {
    set trial [dict create c1 $count c2 $count ct [expr {$count / 2}] ch [expr {$count / 2}] cf [expr {$count / 2}]]
    set trialCs [dict get [values $mim tt $trial 1] cs]
    set sigma [expr {sqrt(($chargeWorst / $trialCs) ** 2 + $vioWorst ** 2)}]
    set bound [expr {3 * $sigma + [dict get $budget systematic]}]
    sizing::say [format "  C1 of %2d units: Cs %.3f pF, 3 sigma %.1f uV, with the systematic allowance %.1f uV" \
        $count [expr {$trialCs * 1e12}] [expr {3e6 * $sigma}] [expr {1e6 * $bound}]]
    if {$bound <= [dict get $budget offset]} {
        set chosenUnits $count
        break
    }
}
if {$chosenUnits == 0} {
    error "no array up to 32 units of C1 holds the offset budget"
}

# Capacitor values of the chosen array
set units [dict create c1 $chosenUnits c2 $chosenUnits ct [expr {$chosenUnits / 2}] \
    ch [expr {$chosenUnits / 2}] cf [expr {$chosenUnits / 2}]]

# DC gain (section 2.6.1)
sizing::say "== DC gain"
set capacitors [values $mim tt $units 1]
foreach {case gateDrain} {dc_gain 0 dc_gain_miller 6e-15} {
    set gainCase [list a1 20 a2 30 cvi1 20e-15 cgd $gateDrain]
    set input [derive::inputCapacitance 20e-15 $gateDrain 20]
    set computed [derive::dcGain 20 30 [dict get $capacitors cs] $input]
    set parameters [dict merge $gainCase [dict filter $capacitors key c1 c2 ct ch cf]]
    set figures [sizing::simulate $case dc_gain $typical params $parameters]
    set simulatedSigned [sizing::figure $figures a0 $case]
    if {$simulatedSigned <= 0} {
        error "the VCVS op-amp reads a falling gain of $simulatedSigned, against a rising one computed"
    }
    sizing::compare [format "DC gain of VCVS stages 20, 20, 30, %.0f fF from vi1 to vu1 (dB)" \
        [expr {$gateDrain * 1e15}]] [sizing::db $computed] [sizing::db $simulatedSigned] [dict get $tolerance dc_gain] db
}
foreach name [dict keys $corners] {
    set point [dict get $operating $name]
    set capacitors [values $mim $name $units 1]
    set input [derive::inputCapacitance [expr {[dict get $point cgg_a1] - [dict get $point c_gd1]}] \
        [dict get $point c_gd1] [dict get $point a1]]
    set gain [derive::dcGain [dict get $point a1] [dict get $point a2] [dict get $capacitors cs] $input]
    dict set operating $name a0_db [sizing::db $gain]
    dict set operating $name cvi1 $input
    sizing::say [format "  %s: A0 %.1f dB, with %.0f fF at vi1 in effect" $name [sizing::db $gain] \
        [expr {$input * 1e15}]]
}

# Lag difference of the sampling paths, and the loop time constants
#
# The hand model reads up to 1.8 ns under ngspice at ss, so the budget is
# held to the larger of the two figures.
sizing::say "== lag difference of the V1 and V2 sampling paths"
set edges {period 500e-9 track 238e-9 hold 259.5e-9 lead 2.5e-9 reset 246e-9}
foreach name [dict keys $corners] {
    set point [dict get $operating $name]
    set capacitors [values $mim $name $units 1]
    set caps [dict merge [dict filter $capacitors key c1 c2 ct ch cf] {load 5e-12 series 0}]
    set terms [derive::lagDifference $caps $point $edges]
    set computed [dict get $terms dt]
    set parameters [dict merge [dict filter $capacitors key c1 c2 ct ch cf] {cload 5e-12 rc2 1e-3 periods 12 settle 0.1 frequency 1e3}]
    set figures [sizing::simulate lag_$name lag [dict get $corners $name] params $parameters cells amret_gain_core \
        includes sizing/switches_ideal.inc]
    set simulated [expr {[sizing::figure $figures dt_ns lag_$name] * 1e-9}]
    if {$computed * $simulated <= 0} {
        error [format "the lag at %s has the sign %+.2f ns by hand and %+.2f ns from ngspice" $name \
            [expr {$computed * 1e9}] [expr {$simulated * 1e9}]]
    }
    set computedDb [sizing::db [expr {1.0 / (2 * $derive::pi * 1e3 * abs($computed))}]]
    set simulatedDb [sizing::db [expr {1.0 / (2 * $derive::pi * 1e3 * abs($simulated))}]]
    sizing::compare "lag difference at $name, as CMRR at 1 kHz (dB)" $computedDb $simulatedDb [dict get $tolerance lag] db
    dict set operating $name lag $computed
    dict set operating $name lag_simulated $simulated
    dict set operating $name a2_loop [dict get $terms a2_loop]

    # A1 closed by Ct in phase 2 settles through its mode shared with A3
    dict set operating $name a1_loop [dict get $terms reset_loop]
    dict set operating $name a3_loop [expr {([dict get $capacitors c2] + [dict get $point c_vref]) / \
        ([dict get $point gm3] + [dict get $point gds3] + [dict get $point gds_load3])}]
    sizing::say [format "  %s: A1 loop %.1f ns, A3 loop %.1f ns, A2 loop %.1f ns" $name \
        [expr {[dict get $operating $name a1_loop] * 1e9}] [expr {[dict get $operating $name a3_loop] * 1e9}] \
        [expr {[dict get $operating $name a2_loop] * 1e9}]]
}

# Lag with the drawn gates
#
# The on-resistance of S1 and S2 does not cancel between the paths, because
# C1 settles into vi1 and C2 into A3, so the gates add lag. The gates are
# chosen by the switch study of step 6, so a miss here is listed and does
# not stop the script. The common mode runs at 10 kHz, because the gates'
# edges leave a few uV of scatter between periods, which read up to 2.5 ns
# apart at 1 kHz and 0.41 ns at 10 kHz, while the lag is the same.
sizing::say "== lag difference with the drawn gates"
foreach name [dict keys $corners] {
    set parameters [dict merge [dict filter [values $mim $name $units 1] key c1 c2 ct ch cf] \
        {cload 5e-12 rc2 1e-3 periods 12 settle 0.6 frequency 10e3}]
    set figures [sizing::simulate lag_gates_$name lag [dict get $corners $name] params $parameters \
        cells {amret_gain_core amret_tgate_a amret_tgate_s amret_tgate_u amret_tgate_n} includes sizing/switches_gates.inc]
    set lag [expr {[sizing::figure $figures dt_ns lag_gates_$name] * 1e-9}]
    dict set operating $name lag_gates $lag
    sizing::say [format "  %s: %.2f ns, %.1f dB as CMRR at 1 kHz" $name [expr {$lag * 1e9}] \
        [sizing::db [expr {1.0 / (2 * $derive::pi * 1e3 * abs($lag))}]]]
    if {abs($lag) > [dict get $budget lag]} {
        lappend sizing::misses [format "lag with the drawn gates at %s: %.2f ns against the %.0f ns budget, for the switch study of step 6" \
            $name [expr {$lag * 1e9}] [expr {[dict get $budget lag] * 1e9}]]
    }
}

# Budgets of the plain array and of a stacked one
#
# A stacked unit puts a cap_mim_m3_2 over each cap_mim_m3_1 unit, which
# doubles its capacitance in the same place. Either it doubles Cs in the
# same area, or it keeps Cs in half the units.
sizing::say "== budgets"
proc arrayParameters {units} {
    set capacitors {}
    foreach {name nets} {c1 {vi1 a} c2 {vref c} ct {vi1 t} ch {h vu1} cf {vi2 OUT}} {
        lappend capacitors [string toupper $name 0 0] [list units [dict get $units $name] nets $nets bottom [lindex $nets 1]]
    }
    return [list capacitors $capacitors]
}

# Ask the array generator for the grid, or for its reason to refuse
proc arrayArea {units positionArea} {
    if {[catch {amret::capcc_check [arrayParameters $units]} checked]} {
        return [list 0 0 0 $checked]
    }
    set rows [dict get $checked rows]
    set columns [dict get $checked columns]
    return [list $rows $columns [expr {($rows + 2) * ($columns + 2) * $positionArea}] ""]
}
set otherArea 0.0
foreach cell [concat amret_gain_core amret_clockgen $switchCells] {
    set otherArea [expr {$otherArea + [dict get $cellAreas $cell]}]
}
set worstCurrent 0.0
foreach name [dict keys $corners] {
    set current [expr {[dict get $operating $name idd_ua] * 1e-6 + $clockCurrent}]
    set worstCurrent [expr {max($worstCurrent, $current)}]
}
set worstGateLag 0.0
foreach name [dict keys $corners] {
    set worstGateLag [expr {max($worstGateLag, abs([dict get $operating $name lag_gates]))}]
}
set worstLag 0.0
foreach name [dict keys $corners] {
    set worstLag [expr {max($worstLag, abs([dict get $operating $name lag]), abs([dict get $operating $name lag_simulated]))}]
}

set halfUnits [dict map {name count} $units {expr {max(1, $count / 2)}}]
set options [list plain $units 1 stacked_same_area $units 2 stacked_half_units $halfUnits 2]
set chosen ""
foreach {option optionUnits stack} $options {
    set capacitors [values $mim tt $optionUnits $stack]
    set cs [dict get $capacitors cs]
    lassign [derive::sampledNoise [dict get $capacitors c1] [dict get $capacitors c2] 27 $period] rms density
    set offsetSigma [expr {sqrt(($chargeWorst / $cs) ** 2 + $vioWorst ** 2)}]
    lassign [arrayArea $optionUnits $unitPositionArea] rows columns area refusal
    set total [expr {$area + $otherArea}]
    # Run the lag again where the capacitors differ, over 24 periods because
    # doubled capacitors settle more slowly
    if {$stack * [dict get $optionUnits c1] == [dict get $units c1]} {
        set lag $worstLag
    } else {
        set lag 0.0
        foreach name [dict keys $corners] {
            set parameters [dict merge [dict filter [values $mim $name $optionUnits $stack] key c1 c2 ct ch cf] \
                {cload 5e-12 rc2 1e-3 periods 24 settle 0.1 frequency 1e3}]
            set figures [sizing::simulate lag_${option}_$name lag [dict get $corners $name] \
                params $parameters cells amret_gain_core includes sizing/switches_ideal.inc]
            set lag [expr {max($lag, abs([sizing::figure $figures dt_ns lag_${option}_$name]) * 1e-9)}]
        }
    }
    set fits [expr {$refusal eq "" && 3 * $offsetSigma + [dict get $budget systematic] <= [dict get $budget offset] &&
        $lag <= [dict get $budget lag] && $total <= [dict get $budget area]}]
    dict set study $option [list cs $cs sigma $offsetSigma noise $density rows $rows columns $columns \
        area $total lag $lag fits $fits refusal $refusal]
    if {$refusal eq ""} {
        set drawn [format "array %d x %d, cells %.0f um2" $rows $columns $total]
    } else {
        set drawn "no array"
    }
    sizing::say [format "  %s: Cs %.3f pF, offset 3 sigma %.1f uV, kT/C %.1f nV/rtHz, %s, lag up to %.1f ns%s" \
        $option [expr {$cs * 1e12}] [expr {3e6 * $offsetSigma}] [expr {$density * 1e9}] $drawn \
        [expr {$lag * 1e9}] [expr {$fits ? "" : ", misses a budget"}]]
    if {$refusal ne ""} {
        sizing::say "    the array generator refuses it: $refusal"
    }
    if {$chosen eq "" && $fits} {
        set chosen $option
    }
}
if {$chosen eq ""} {
    error "no array meets the offset, lag and area budgets together"
}
sizing::say [format "  supply current up to %.1f uA with the clock generator (budget %.0f uA)" \
    [expr {$worstCurrent * 1e6}] [expr {[dict get $budget current] * 1e6}]]
if {$worstCurrent > [dict get $budget current]} {
    error [format "the supply current reaches %.1f uA, over the %.0f uA budget" \
        [expr {$worstCurrent * 1e6}] [expr {[dict get $budget current] * 1e6}]]
}
foreach {loop label} {a1_loop "A1 loop in phase 2" a2_loop "A2 loop in phase 1 with 5 pF"} {
    set worst 0.0
    foreach name [dict keys $corners] {
        set worst [expr {max($worst, [dict get $operating $name $loop])}]
    }
    sizing::say [format "  %s up to %.1f ns (budget %.0f ns, no row)" $label [expr {$worst * 1e9}] \
        [expr {[dict get $budget $loop] * 1e9}]]
}
sizing::say "  chosen: $chosen"
sizing::say [format "  A1 and A3 kept at %d um / %d um fingers: Vio/A1 sigma %.2f uV (budget %.0f uV), lag up to %.1f ns (budget %.0f ns)" \
    $pairWidth $pairLength [expr {$vioWorst * 1e6}] [expr {[dict get $budget vio_a1] * 1e6}] \
    [expr {$worstLag * 1e9}] [expr {[dict get $budget lag] * 1e9}]]

# Sizes for the layouts
set round {value {format %.4g $value}}
set figureTable [list \
    cs_pf [apply $round [expr {[dict get $study $chosen cs] * 1e12}]] \
    offset_sigma_uv [apply $round [expr {[dict get $study $chosen sigma] * 1e6}]] \
    charge_sigma_fc [apply $round [expr {$chargeWorst * 1e15}]] \
    vio_a1_sigma_uv [apply $round [expr {$vioWorst * 1e6}]] \
    ktc_noise_nv [apply $round [expr {[dict get $study $chosen noise] * 1e9}]] \
    lag_ns_worst [apply $round [expr {[dict get $study $chosen lag] * 1e9}]] \
    lag_gates_ns_worst [apply $round [expr {$worstGateLag * 1e9}]] \
    current_ua_worst [apply $round [expr {$worstCurrent * 1e6}]] \
    cell_area_um2 [apply $round [dict get $study $chosen area]]]
foreach name [dict keys $corners] {
    lappend figureTable a0_db_$name [apply $round [dict get $operating $name a0_db]]
}
set chosenUnitsOf [expr {$chosen eq "stacked_half_units" ? $halfUnits : $units}]
set changed [sizing::writeSizes $output [list \
    "Capacitor array" [list array [expr {$chosen eq "plain" ? "plain" : "stacked"}] \
        unit_w [dict get $unit w] unit_l [dict get $unit l] \
        c1_units [dict get $chosenUnitsOf c1] c2_units [dict get $chosenUnitsOf c2] \
        ct_units [dict get $chosenUnitsOf ct] ch_units [dict get $chosenUnitsOf ch] cf_units [dict get $chosenUnitsOf cf]] \
    "Input pair of A1 and A3, each finger" [list pair_w $pairWidth pair_l $pairLength] \
    "Figures of the chosen sizes, for reference" $figureTable]]
sizing::say "[expr {$changed ? "wrote" : "kept"}] $output"
if {[llength $sizing::misses]} {
    sizing::say "listed misses:"
    foreach miss $sizing::misses {
        sizing::say "  $miss"
    }
}
sizing::say [format "== sizing done in %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
