* Gate charge injection at two levels

.param low=0.6 high=1.2 bias=0.9

* Supply and clocks
Vdd vdd 0 {vdd}
* Open every gate on one edge at 1 ns, CK falling while CKB rises over 100 ps, as the clock generator aligns them; the gates start closed in the operating point, so only the opening edge moves charge.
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

* Sampling capacitor, other plate held
.subckt held top plate
Csample top plate 2.5p
Vplate plate 0 {bias}
.ends

* Sampling capacitor, other plate floating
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
* Run 100 ns past the edge, nearly seven time constants of the rc drive
tran 10p 101n

* Print the charge left at each level and its change, in fC
let last = length(time) - 1
foreach gate both single none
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
