# Derivations of the thesis and of the budgets

namespace eval derive {
    variable boltzmann 1.380649e-23
    variable pi [expr {acos(-1)}]
    variable operatingFigures {a1 a2 gm1 gm2 gm3 gds1 gds2 gds3 gds_load1 gds_load2 gds_load3
        cgg_a1 c_gd1 c_vu1 c_vi2 c_vref c_out vref_v vsw1_v idd_ua}
}

proc derive::series {c1 c2} {
    return [expr {double($c1) * $c2 / ($c1 + $c2)}]
}

# Charge that leaves C1 when C1 at v1 and C2 at v2 are joined (equation 2.15)
proc derive::sharedCharge {c1 c2 v1 v2} {
    return [expr {[series $c1 $c2] * ($v1 - $v2)}]
}

# Relative gain error of figure 2.7 (order 1) and figure 2.9 (order 2)
proc derive::finiteGainError {ratio gain order} {
    if {$order ni {1 2}} {
        error "no finite-gain error of order $order"
    }
    return [expr {(1.0 + $ratio) / double($gain) ** $order}]
}

# CMRR of sequential sampling (section 2.4.1), in dB
#
# The section's own Vs(f) gives Ac = 2 sin(pi f T/2) and Ad = cos(pi f T/2),
# so the derived form is 1/(2 tan(pi f T/2)). Its last line prints
# 2/tan(pi f T/2), which is kept to be compared as well.
proc derive::sequentialCmrr {frequency period form} {
    variable pi
    set x [expr {tan($pi * $frequency * $period / 2.0)}]
    switch -- $form {
        derived {return [expr {20 * log10(1.0 / (2.0 * $x))}]}
        printed {return [expr {20 * log10(2.0 / $x)}]}
        default {error "no form $form of the sequential CMRR"}
    }
}

# DC gain of the op-amp (section 2.6.1)
#
# The section's own line gives A2 (A1^2 + A1 + 1), and charge at steady
# state with a capacitance Cvi1 from vi1 to ground scales it by
# Cs/(Cs + Cvi1). Ct and the capacitance at vi2 drop out.
proc derive::dcGain {a1 a2 cs cvi1} {
    return [expr {$a2 * ($a1 * $a1 + $a1 + 1.0) * $cs / ($cs + $cvi1)}]
}

# Capacitance at vi1 in effect for the DC gain
#
# vu1 steps by the phase-1 level of vi1 between phases, so the gate-drain
# capacitance of A1 counts A1 + 1 times beside the capacitance to ground.
proc derive::inputCapacitance {ground gateDrain a1} {
    return [expr {$ground + ($a1 + 1.0) * $gateDrain}]
}

# kT/C noise of C1 and C2 referred to the input
#
# S1 and S2 leave kT/C1 on a and kT/C2 on c when they open, and half of
# each charge reaches vi1, so the input error is the difference of the two
# samples, of variance kT/C1 + kT/C2. Held once per period, it is white
# up to fs/2 with a one-sided density of 2 v^2/fs. The result is
# {rms density}.
proc derive::sampledNoise {c1 c2 temperature period} {
    variable boltzmann
    set variance [expr {$boltzmann * ($temperature + 273.15) * (1.0 / $c1 + 1.0 / $c2)}]
    return [list [expr {sqrt($variance)}] [expr {sqrt(2.0 * $variance * $period)}]]
}

# Lag difference of the V1 and V2 sampling paths in the buffer
#
# The terms are the period mean of OUT under a common-mode ramp, read
# from the charge at vi1, vi2 and Ch through one period:
#   A1     vi1 dips while A1 takes C1's tracking current through Ch
#   A3     vref rises while A3 takes C2's
#   vu1    vu1 falls by the charge that C1 hands Ch, and vi1 follows by 1/A1
#   gd     A1's gate-drain capacitance carries that fall into phase 2
#   input  the capacitance at vi1 still holds the vu1 part when S6 opens
#   ramp   Ct hands over the part of vi1's rise that falls in phase 1
#   hold   OUT holds through phase 2, so part of each term is lost
#   a2     A2 has not quite settled when S1 opens
#   reset  A1 and A3 have not quite settled when S4 opens
# caps holds c1 c2 ct ch cf load and series (a resistor in series with
# C2, 0 for none), point the figures of core_op.sp and edges the period,
# the time phi1s is closed, the time phi1e is open, the lead of phi1e on
# phi1s and the time phi2e is closed. The result is a dict of the terms and their sum, dt.
proc derive::lagDifference {caps point edges} {
    foreach name {c1 c2 ct ch cf load series} {
        set $name [dict get $caps $name]
    }
    foreach name {gm1 gm2 gm3 gds1 gds3 gds_load1 gds_load3 cgg_a1 c_gd1 c_vu1 c_vi2 c_vref c_out} {
        set $name [dict get $point $name]
    }
    set period [dict get $edges period]
    set track [dict get $edges track]
    set open [expr {$period - $track}]
    set hold [dict get $edges hold]
    set held [expr {$period - $hold}]
    set lead [dict get $edges lead]

    set cs [series $c1 $c2]
    set a1 [expr {$gm1 / ($gds1 + $gds_load1)}]
    set cvi1 [expr {$cgg_a1 - $c_gd1}]
    set beta2 [expr {$cf / ($cf + $ct + $c_vi2)}]
    set share [expr {$c1 / $ch}]

    set terms {}
    dict set terms a1 [expr {$c1 * (1.0 + $c_vu1 / $ch) / $gm1}]
    dict set terms a3 [expr {-($c2 / ($gm3 + $gds3 + $gds_load3) + $series * $c2)}]
    dict set terms vu1 [expr {$share * $period / $a1}]
    dict set terms gd [expr {$c_gd1 / $cs * $share * $period}]
    dict set terms input [expr {$cvi1 / $cs * [dict get $terms vu1]}]
    dict set terms ramp [expr {$ct / $cf * $share / $a1 * ($period - ($hold * $held + $held * $held / 2.0) / $period)}]
    set cx [expr {$ct + $cvi1}]
    set settle [expr {($c_vu1 + $ch * $cx / ($ch + $cx)) / ($gm1 * $ch / ($ch + $cx))}]
    dict set terms hold [expr {-$hold / $period * $ct / $cf * ($c1 / $gm2 + [dict get $terms vu1] +
        [dict get $terms a1] * exp(-$lead / $settle))}]
    set output [expr {$load + $c1 + $c_out + $cf * ($ct + $c_vi2) / ($cf + $ct + $c_vi2)}]
    set tau2 [expr {$output / ($gm2 * $beta2)}]
    set residue [expr {$open * ($c1 / $output + $ct / $cf * $c1 / ($c1 + $ct + $ch + $cvi1))}]
    dict set terms a2 [expr {$residue * exp(-$track / $tau2)}]

    # Phase-2 mode of A1 and A3 still carrying C1's charge when S4 opens
    #
    # A1 closed by Ct and A3 share one slow mode through Cs and Ch, whose
    # time constant is the larger root of b2 s^2 + b1 s + 1. It must carry
    # the charge that C1 handed Ch, and what is left of it when phi2e
    # falls stays on vref.
    set g3 [expr {$gm3 + $gds3 + $gds_load3}]
    set cxr [expr {$cs + $ct + $cvi1}]
    set ku [expr {$ct / $cxr}]
    set kr [expr {$cs / $cxr}]
    set ca [expr {$ct * (1.0 - $ku) + $ch}]
    set cb [expr {$c_vref + $cs * (1.0 - $kr) + $ch}]
    set cm [expr {$ch + $cs * $ct / $cxr}]
    set b1 [expr {$ca * $cxr / ($gm1 * $ct) + ($cb + $cm * $cs / $ct) / $g3}]
    set b2 [expr {($ca * $cb - $cm * $cm) / ($gm1 * $g3 * $ku)}]
    set tauReset [expr {($b1 + sqrt($b1 * $b1 - 4.0 * $b2)) / 2.0}]
    set q [expr {(-$cm / $tauReset - $gm1 * $kr) / (-$ca / $tauReset + $gm1 * $ku)}]
    set rho [expr {-($kr + $ku * $q)}]
    set vrefResidue [expr {$ch * $share * $period / ($g3 * $tauReset) * exp(-[dict get $edges reset] / $tauReset)}]
    dict set terms reset [expr {$vrefResidue * (1.0 + $rho + ($cvi1 * $rho + $c_gd1 * ($rho + $q)) / $cs)}]

    set dt 0.0
    foreach value [dict values $terms] {
        set dt [expr {$dt + $value}]
    }
    dict set terms dt $dt
    dict set terms a2_loop $tau2
    dict set terms reset_loop $tauReset
    return $terms
}
