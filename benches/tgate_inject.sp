* Gate charge injection at two levels

.param low=0.6 high=1.2 bias=0.9

* Tighten the tolerances, because the charges read here are fractions of a femtocoulomb. The default chgtol of 1e-14 C lets the edge through in a few coarse steps, and the default gmin drains about 2 pA from each gate-side node.
.options chgtol=1e-18 reltol=1e-5 gmin=1e-15

* Supply and clocks
Vdd vdd 0 {vdd}
* Open the gates at 1 ns (CK falling while CKB rises, both over 100 ps), because only the opening edge leaves charge behind, and a gate that starts closed in the operating point gives its capacitor the level exactly.
Vck ck 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
Vckb ckb 0 pwl(0 0 1n 0 1.1n {vdd})

* Side B from an ideal source
.subckt ideal b params: level=0.6
Vsource b 0 {level}
.ends

* Side B from the op-amp output
.subckt rc b params: level=0.6
Vsource source 0 {level}
Rout source b 3k
Cload b 0 5p
.ends

* Sampling capacitor, other plate held (S6 opens after S1 and S2)
.subckt held top plate
Csample top plate 2.5p
Vplate plate 0 {bias}
.ends

* Sampling capacitor, other plate floating (S6 opens first)
.subckt floating top plate
Csample top plate 2.5p
Cstray plate 0 50f
* Bias the floating plate through 1 Tohm, because a node with only capacitors on it has no operating point.
Rbias plate bias 1T
Vbias bias 0 {bias}
.ends

* Dummies on both sides
xboth_ideal_held_low top_both_ideal_held_low b_both_ideal_held_low ck ckb vdd 0 amret_tgate_s
xdrive_both_ideal_held_low b_both_ideal_held_low ideal level={low}
xcap_both_ideal_held_low top_both_ideal_held_low plate_both_ideal_held_low held
xboth_ideal_held_high top_both_ideal_held_high b_both_ideal_held_high ck ckb vdd 0 amret_tgate_s
xdrive_both_ideal_held_high b_both_ideal_held_high ideal level={high}
xcap_both_ideal_held_high top_both_ideal_held_high plate_both_ideal_held_high held
xboth_ideal_floating_low top_both_ideal_floating_low b_both_ideal_floating_low ck ckb vdd 0 amret_tgate_s
xdrive_both_ideal_floating_low b_both_ideal_floating_low ideal level={low}
xcap_both_ideal_floating_low top_both_ideal_floating_low plate_both_ideal_floating_low floating
xboth_ideal_floating_high top_both_ideal_floating_high b_both_ideal_floating_high ck ckb vdd 0 amret_tgate_s
xdrive_both_ideal_floating_high b_both_ideal_floating_high ideal level={high}
xcap_both_ideal_floating_high top_both_ideal_floating_high plate_both_ideal_floating_high floating
xboth_rc_held_low top_both_rc_held_low b_both_rc_held_low ck ckb vdd 0 amret_tgate_s
xdrive_both_rc_held_low b_both_rc_held_low rc level={low}
xcap_both_rc_held_low top_both_rc_held_low plate_both_rc_held_low held
xboth_rc_held_high top_both_rc_held_high b_both_rc_held_high ck ckb vdd 0 amret_tgate_s
xdrive_both_rc_held_high b_both_rc_held_high rc level={high}
xcap_both_rc_held_high top_both_rc_held_high plate_both_rc_held_high held
xboth_rc_floating_low top_both_rc_floating_low b_both_rc_floating_low ck ckb vdd 0 amret_tgate_s
xdrive_both_rc_floating_low b_both_rc_floating_low rc level={low}
xcap_both_rc_floating_low top_both_rc_floating_low plate_both_rc_floating_low floating
xboth_rc_floating_high top_both_rc_floating_high b_both_rc_floating_high ck ckb vdd 0 amret_tgate_s
xdrive_both_rc_floating_high b_both_rc_floating_high rc level={high}
xcap_both_rc_floating_high top_both_rc_floating_high plate_both_rc_floating_high floating

* Dummies on both sides, unit fingers
xunit_ideal_held_low top_unit_ideal_held_low b_unit_ideal_held_low ck ckb vdd 0 amret_tgate_u
xdrive_unit_ideal_held_low b_unit_ideal_held_low ideal level={low}
xcap_unit_ideal_held_low top_unit_ideal_held_low plate_unit_ideal_held_low held
xunit_ideal_held_high top_unit_ideal_held_high b_unit_ideal_held_high ck ckb vdd 0 amret_tgate_u
xdrive_unit_ideal_held_high b_unit_ideal_held_high ideal level={high}
xcap_unit_ideal_held_high top_unit_ideal_held_high plate_unit_ideal_held_high held
xunit_ideal_floating_low top_unit_ideal_floating_low b_unit_ideal_floating_low ck ckb vdd 0 amret_tgate_u
xdrive_unit_ideal_floating_low b_unit_ideal_floating_low ideal level={low}
xcap_unit_ideal_floating_low top_unit_ideal_floating_low plate_unit_ideal_floating_low floating
xunit_ideal_floating_high top_unit_ideal_floating_high b_unit_ideal_floating_high ck ckb vdd 0 amret_tgate_u
xdrive_unit_ideal_floating_high b_unit_ideal_floating_high ideal level={high}
xcap_unit_ideal_floating_high top_unit_ideal_floating_high plate_unit_ideal_floating_high floating
xunit_rc_held_low top_unit_rc_held_low b_unit_rc_held_low ck ckb vdd 0 amret_tgate_u
xdrive_unit_rc_held_low b_unit_rc_held_low rc level={low}
xcap_unit_rc_held_low top_unit_rc_held_low plate_unit_rc_held_low held
xunit_rc_held_high top_unit_rc_held_high b_unit_rc_held_high ck ckb vdd 0 amret_tgate_u
xdrive_unit_rc_held_high b_unit_rc_held_high rc level={high}
xcap_unit_rc_held_high top_unit_rc_held_high plate_unit_rc_held_high held
xunit_rc_floating_low top_unit_rc_floating_low b_unit_rc_floating_low ck ckb vdd 0 amret_tgate_u
xdrive_unit_rc_floating_low b_unit_rc_floating_low rc level={low}
xcap_unit_rc_floating_low top_unit_rc_floating_low plate_unit_rc_floating_low floating
xunit_rc_floating_high top_unit_rc_floating_high b_unit_rc_floating_high ck ckb vdd 0 amret_tgate_u
xdrive_unit_rc_floating_high b_unit_rc_floating_high rc level={high}
xcap_unit_rc_floating_high top_unit_rc_floating_high plate_unit_rc_floating_high floating

* Dummies on side A only
xsingle_ideal_held_low top_single_ideal_held_low b_single_ideal_held_low ck ckb vdd 0 amret_tgate_a
xdrive_single_ideal_held_low b_single_ideal_held_low ideal level={low}
xcap_single_ideal_held_low top_single_ideal_held_low plate_single_ideal_held_low held
xsingle_ideal_held_high top_single_ideal_held_high b_single_ideal_held_high ck ckb vdd 0 amret_tgate_a
xdrive_single_ideal_held_high b_single_ideal_held_high ideal level={high}
xcap_single_ideal_held_high top_single_ideal_held_high plate_single_ideal_held_high held
xsingle_ideal_floating_low top_single_ideal_floating_low b_single_ideal_floating_low ck ckb vdd 0 amret_tgate_a
xdrive_single_ideal_floating_low b_single_ideal_floating_low ideal level={low}
xcap_single_ideal_floating_low top_single_ideal_floating_low plate_single_ideal_floating_low floating
xsingle_ideal_floating_high top_single_ideal_floating_high b_single_ideal_floating_high ck ckb vdd 0 amret_tgate_a
xdrive_single_ideal_floating_high b_single_ideal_floating_high ideal level={high}
xcap_single_ideal_floating_high top_single_ideal_floating_high plate_single_ideal_floating_high floating
xsingle_rc_held_low top_single_rc_held_low b_single_rc_held_low ck ckb vdd 0 amret_tgate_a
xdrive_single_rc_held_low b_single_rc_held_low rc level={low}
xcap_single_rc_held_low top_single_rc_held_low plate_single_rc_held_low held
xsingle_rc_held_high top_single_rc_held_high b_single_rc_held_high ck ckb vdd 0 amret_tgate_a
xdrive_single_rc_held_high b_single_rc_held_high rc level={high}
xcap_single_rc_held_high top_single_rc_held_high plate_single_rc_held_high held
xsingle_rc_floating_low top_single_rc_floating_low b_single_rc_floating_low ck ckb vdd 0 amret_tgate_a
xdrive_single_rc_floating_low b_single_rc_floating_low rc level={low}
xcap_single_rc_floating_low top_single_rc_floating_low plate_single_rc_floating_low floating
xsingle_rc_floating_high top_single_rc_floating_high b_single_rc_floating_high ck ckb vdd 0 amret_tgate_a
xdrive_single_rc_floating_high b_single_rc_floating_high rc level={high}
xcap_single_rc_floating_high top_single_rc_floating_high plate_single_rc_floating_high floating

* No dummies
xnone_ideal_held_low top_none_ideal_held_low b_none_ideal_held_low ck ckb vdd 0 amret_tgate_n
xdrive_none_ideal_held_low b_none_ideal_held_low ideal level={low}
xcap_none_ideal_held_low top_none_ideal_held_low plate_none_ideal_held_low held
xnone_ideal_held_high top_none_ideal_held_high b_none_ideal_held_high ck ckb vdd 0 amret_tgate_n
xdrive_none_ideal_held_high b_none_ideal_held_high ideal level={high}
xcap_none_ideal_held_high top_none_ideal_held_high plate_none_ideal_held_high held
xnone_ideal_floating_low top_none_ideal_floating_low b_none_ideal_floating_low ck ckb vdd 0 amret_tgate_n
xdrive_none_ideal_floating_low b_none_ideal_floating_low ideal level={low}
xcap_none_ideal_floating_low top_none_ideal_floating_low plate_none_ideal_floating_low floating
xnone_ideal_floating_high top_none_ideal_floating_high b_none_ideal_floating_high ck ckb vdd 0 amret_tgate_n
xdrive_none_ideal_floating_high b_none_ideal_floating_high ideal level={high}
xcap_none_ideal_floating_high top_none_ideal_floating_high plate_none_ideal_floating_high floating
xnone_rc_held_low top_none_rc_held_low b_none_rc_held_low ck ckb vdd 0 amret_tgate_n
xdrive_none_rc_held_low b_none_rc_held_low rc level={low}
xcap_none_rc_held_low top_none_rc_held_low plate_none_rc_held_low held
xnone_rc_held_high top_none_rc_held_high b_none_rc_held_high ck ckb vdd 0 amret_tgate_n
xdrive_none_rc_held_high b_none_rc_held_high rc level={high}
xcap_none_rc_held_high top_none_rc_held_high plate_none_rc_held_high held
xnone_rc_floating_low top_none_rc_floating_low b_none_rc_floating_low ck ckb vdd 0 amret_tgate_n
xdrive_none_rc_floating_low b_none_rc_floating_low rc level={low}
xcap_none_rc_floating_low top_none_rc_floating_low plate_none_rc_floating_low floating
xnone_rc_floating_high top_none_rc_floating_high b_none_rc_floating_high ck ckb vdd 0 amret_tgate_n
xdrive_none_rc_floating_high b_none_rc_floating_high rc level={high}
xcap_none_rc_floating_high top_none_rc_floating_high plate_none_rc_floating_high floating

.control
* Read five time constants of the rc drive after the edge
tran 100p 76n

* Print the charge left at each level and its change, in fC
let last = length(time) - 1
foreach gate both unit single none
  foreach drive ideal rc
    foreach plate held floating
      let low = v(top_{$gate}_{$drive}_{$plate}_low, plate_{$gate}_{$drive}_{$plate}_low)
      let high = v(top_{$gate}_{$drive}_{$plate}_high, plate_{$gate}_{$drive}_{$plate}_high)
      let charge_low = 2.5e3 * (low[last] - low[0])
      let charge_high = 2.5e3 * (high[last] - high[0])
      let charge_change = charge_high - charge_low
      echo "{$gate}_{$drive}_{$plate}_low = $&charge_low"
      echo "{$gate}_{$drive}_{$plate}_high = $&charge_high"
      echo "{$gate}_{$drive}_{$plate}_change = $&charge_change"
    end
  end
end
.endc

.end
