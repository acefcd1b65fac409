* Gate injection against the pfet width

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.param low=0.6 high=1.2 bias=0.9

* Tighten the tolerances, because the changes read here are hundredths of a femtocoulomb.
.options chgtol=1e-18 reltol=1e-5 gmin=1e-15

* Gate with half-size dummies on both sides
.subckt ratio_gate A B CK CKB VDD VSS params: wn=0.84 wp=1.68
XMN A CK B VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XMP A CKB B VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15
XDNA A CKB A VSS sky130_fd_pr__nfet_01v8 w={wn/2} l=0.15
XDPA A CK A VDD sky130_fd_pr__pfet_01v8 w={wp/2} l=0.15
XDNB B CKB B VSS sky130_fd_pr__nfet_01v8 w={wn/2} l=0.15
XDPB B CK B VDD sky130_fd_pr__pfet_01v8 w={wp/2} l=0.15
.ends

* Side B from an ideal source
.subckt ideal b params: level=0.6
Vsource b 0 {level}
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

* Supply and clocks
Vdd vdd 0 {vdd}
* Open the gates at 1 ns with 100 ps edges, as in the two-level injection bench.
Vck ck 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
Vckb ckb 0 pwl(0 0 1n 0 1.1n {vdd})

* Pfet 0.84 um
xgate_wp0p84_held_low top_wp0p84_held_low b_wp0p84_held_low ck ckb vdd 0 ratio_gate wn=0.84 wp=0.84
xdrive_wp0p84_held_low b_wp0p84_held_low ideal level={low}
xcap_wp0p84_held_low top_wp0p84_held_low plate_wp0p84_held_low held
xgate_wp0p84_held_high top_wp0p84_held_high b_wp0p84_held_high ck ckb vdd 0 ratio_gate wn=0.84 wp=0.84
xdrive_wp0p84_held_high b_wp0p84_held_high ideal level={high}
xcap_wp0p84_held_high top_wp0p84_held_high plate_wp0p84_held_high held
xgate_wp0p84_floating_low top_wp0p84_floating_low b_wp0p84_floating_low ck ckb vdd 0 ratio_gate wn=0.84 wp=0.84
xdrive_wp0p84_floating_low b_wp0p84_floating_low ideal level={low}
xcap_wp0p84_floating_low top_wp0p84_floating_low plate_wp0p84_floating_low floating
xgate_wp0p84_floating_high top_wp0p84_floating_high b_wp0p84_floating_high ck ckb vdd 0 ratio_gate wn=0.84 wp=0.84
xdrive_wp0p84_floating_high b_wp0p84_floating_high ideal level={high}
xcap_wp0p84_floating_high top_wp0p84_floating_high plate_wp0p84_floating_high floating

* Pfet 0.94 um
xgate_wp0p94_held_low top_wp0p94_held_low b_wp0p94_held_low ck ckb vdd 0 ratio_gate wn=0.84 wp=0.94
xdrive_wp0p94_held_low b_wp0p94_held_low ideal level={low}
xcap_wp0p94_held_low top_wp0p94_held_low plate_wp0p94_held_low held
xgate_wp0p94_held_high top_wp0p94_held_high b_wp0p94_held_high ck ckb vdd 0 ratio_gate wn=0.84 wp=0.94
xdrive_wp0p94_held_high b_wp0p94_held_high ideal level={high}
xcap_wp0p94_held_high top_wp0p94_held_high plate_wp0p94_held_high held
xgate_wp0p94_floating_low top_wp0p94_floating_low b_wp0p94_floating_low ck ckb vdd 0 ratio_gate wn=0.84 wp=0.94
xdrive_wp0p94_floating_low b_wp0p94_floating_low ideal level={low}
xcap_wp0p94_floating_low top_wp0p94_floating_low plate_wp0p94_floating_low floating
xgate_wp0p94_floating_high top_wp0p94_floating_high b_wp0p94_floating_high ck ckb vdd 0 ratio_gate wn=0.84 wp=0.94
xdrive_wp0p94_floating_high b_wp0p94_floating_high ideal level={high}
xcap_wp0p94_floating_high top_wp0p94_floating_high plate_wp0p94_floating_high floating

* Pfet 1.05 um
xgate_wp1p05_held_low top_wp1p05_held_low b_wp1p05_held_low ck ckb vdd 0 ratio_gate wn=0.84 wp=1.05
xdrive_wp1p05_held_low b_wp1p05_held_low ideal level={low}
xcap_wp1p05_held_low top_wp1p05_held_low plate_wp1p05_held_low held
xgate_wp1p05_held_high top_wp1p05_held_high b_wp1p05_held_high ck ckb vdd 0 ratio_gate wn=0.84 wp=1.05
xdrive_wp1p05_held_high b_wp1p05_held_high ideal level={high}
xcap_wp1p05_held_high top_wp1p05_held_high plate_wp1p05_held_high held
xgate_wp1p05_floating_low top_wp1p05_floating_low b_wp1p05_floating_low ck ckb vdd 0 ratio_gate wn=0.84 wp=1.05
xdrive_wp1p05_floating_low b_wp1p05_floating_low ideal level={low}
xcap_wp1p05_floating_low top_wp1p05_floating_low plate_wp1p05_floating_low floating
xgate_wp1p05_floating_high top_wp1p05_floating_high b_wp1p05_floating_high ck ckb vdd 0 ratio_gate wn=0.84 wp=1.05
xdrive_wp1p05_floating_high b_wp1p05_floating_high ideal level={high}
xcap_wp1p05_floating_high top_wp1p05_floating_high plate_wp1p05_floating_high floating

* Pfet 1.26 um
xgate_wp1p26_held_low top_wp1p26_held_low b_wp1p26_held_low ck ckb vdd 0 ratio_gate wn=0.84 wp=1.26
xdrive_wp1p26_held_low b_wp1p26_held_low ideal level={low}
xcap_wp1p26_held_low top_wp1p26_held_low plate_wp1p26_held_low held
xgate_wp1p26_held_high top_wp1p26_held_high b_wp1p26_held_high ck ckb vdd 0 ratio_gate wn=0.84 wp=1.26
xdrive_wp1p26_held_high b_wp1p26_held_high ideal level={high}
xcap_wp1p26_held_high top_wp1p26_held_high plate_wp1p26_held_high held
xgate_wp1p26_floating_low top_wp1p26_floating_low b_wp1p26_floating_low ck ckb vdd 0 ratio_gate wn=0.84 wp=1.26
xdrive_wp1p26_floating_low b_wp1p26_floating_low ideal level={low}
xcap_wp1p26_floating_low top_wp1p26_floating_low plate_wp1p26_floating_low floating
xgate_wp1p26_floating_high top_wp1p26_floating_high b_wp1p26_floating_high ck ckb vdd 0 ratio_gate wn=0.84 wp=1.26
xdrive_wp1p26_floating_high b_wp1p26_floating_high ideal level={high}
xcap_wp1p26_floating_high top_wp1p26_floating_high plate_wp1p26_floating_high floating

* Pfet 1.68 um
xgate_wp1p68_held_low top_wp1p68_held_low b_wp1p68_held_low ck ckb vdd 0 ratio_gate wn=0.84 wp=1.68
xdrive_wp1p68_held_low b_wp1p68_held_low ideal level={low}
xcap_wp1p68_held_low top_wp1p68_held_low plate_wp1p68_held_low held
xgate_wp1p68_held_high top_wp1p68_held_high b_wp1p68_held_high ck ckb vdd 0 ratio_gate wn=0.84 wp=1.68
xdrive_wp1p68_held_high b_wp1p68_held_high ideal level={high}
xcap_wp1p68_held_high top_wp1p68_held_high plate_wp1p68_held_high held
xgate_wp1p68_floating_low top_wp1p68_floating_low b_wp1p68_floating_low ck ckb vdd 0 ratio_gate wn=0.84 wp=1.68
xdrive_wp1p68_floating_low b_wp1p68_floating_low ideal level={low}
xcap_wp1p68_floating_low top_wp1p68_floating_low plate_wp1p68_floating_low floating
xgate_wp1p68_floating_high top_wp1p68_floating_high b_wp1p68_floating_high ck ckb vdd 0 ratio_gate wn=0.84 wp=1.68
xdrive_wp1p68_floating_high b_wp1p68_floating_high ideal level={high}
xcap_wp1p68_floating_high top_wp1p68_floating_high plate_wp1p68_floating_high floating

* Pfet 2.1 um
xgate_wp2p10_held_low top_wp2p10_held_low b_wp2p10_held_low ck ckb vdd 0 ratio_gate wn=0.84 wp=2.1
xdrive_wp2p10_held_low b_wp2p10_held_low ideal level={low}
xcap_wp2p10_held_low top_wp2p10_held_low plate_wp2p10_held_low held
xgate_wp2p10_held_high top_wp2p10_held_high b_wp2p10_held_high ck ckb vdd 0 ratio_gate wn=0.84 wp=2.1
xdrive_wp2p10_held_high b_wp2p10_held_high ideal level={high}
xcap_wp2p10_held_high top_wp2p10_held_high plate_wp2p10_held_high held
xgate_wp2p10_floating_low top_wp2p10_floating_low b_wp2p10_floating_low ck ckb vdd 0 ratio_gate wn=0.84 wp=2.1
xdrive_wp2p10_floating_low b_wp2p10_floating_low ideal level={low}
xcap_wp2p10_floating_low top_wp2p10_floating_low plate_wp2p10_floating_low floating
xgate_wp2p10_floating_high top_wp2p10_floating_high b_wp2p10_floating_high ck ckb vdd 0 ratio_gate wn=0.84 wp=2.1
xdrive_wp2p10_floating_high b_wp2p10_floating_high ideal level={high}
xcap_wp2p10_floating_high top_wp2p10_floating_high plate_wp2p10_floating_high floating

* Pfet 2.52 um
xgate_wp2p52_held_low top_wp2p52_held_low b_wp2p52_held_low ck ckb vdd 0 ratio_gate wn=0.84 wp=2.52
xdrive_wp2p52_held_low b_wp2p52_held_low ideal level={low}
xcap_wp2p52_held_low top_wp2p52_held_low plate_wp2p52_held_low held
xgate_wp2p52_held_high top_wp2p52_held_high b_wp2p52_held_high ck ckb vdd 0 ratio_gate wn=0.84 wp=2.52
xdrive_wp2p52_held_high b_wp2p52_held_high ideal level={high}
xcap_wp2p52_held_high top_wp2p52_held_high plate_wp2p52_held_high held
xgate_wp2p52_floating_low top_wp2p52_floating_low b_wp2p52_floating_low ck ckb vdd 0 ratio_gate wn=0.84 wp=2.52
xdrive_wp2p52_floating_low b_wp2p52_floating_low ideal level={low}
xcap_wp2p52_floating_low top_wp2p52_floating_low plate_wp2p52_floating_low floating
xgate_wp2p52_floating_high top_wp2p52_floating_high b_wp2p52_floating_high ck ckb vdd 0 ratio_gate wn=0.84 wp=2.52
xdrive_wp2p52_floating_high b_wp2p52_floating_high ideal level={high}
xcap_wp2p52_floating_high top_wp2p52_floating_high plate_wp2p52_floating_high floating

* Pfet 3.36 um
xgate_wp3p36_held_low top_wp3p36_held_low b_wp3p36_held_low ck ckb vdd 0 ratio_gate wn=0.84 wp=3.36
xdrive_wp3p36_held_low b_wp3p36_held_low ideal level={low}
xcap_wp3p36_held_low top_wp3p36_held_low plate_wp3p36_held_low held
xgate_wp3p36_held_high top_wp3p36_held_high b_wp3p36_held_high ck ckb vdd 0 ratio_gate wn=0.84 wp=3.36
xdrive_wp3p36_held_high b_wp3p36_held_high ideal level={high}
xcap_wp3p36_held_high top_wp3p36_held_high plate_wp3p36_held_high held
xgate_wp3p36_floating_low top_wp3p36_floating_low b_wp3p36_floating_low ck ckb vdd 0 ratio_gate wn=0.84 wp=3.36
xdrive_wp3p36_floating_low b_wp3p36_floating_low ideal level={low}
xcap_wp3p36_floating_low top_wp3p36_floating_low plate_wp3p36_floating_low floating
xgate_wp3p36_floating_high top_wp3p36_floating_high b_wp3p36_floating_high ck ckb vdd 0 ratio_gate wn=0.84 wp=3.36
xdrive_wp3p36_floating_high b_wp3p36_floating_high ideal level={high}
xcap_wp3p36_floating_high top_wp3p36_floating_high plate_wp3p36_floating_high floating

.control
tran 100p 76n

* Print the charge left at each level and its change, in fC
let last = length(time) - 1
foreach width wp0p84 wp0p94 wp1p05 wp1p26 wp1p68 wp2p10 wp2p52 wp3p36
  foreach plate held floating
    let low = v(top_{$width}_{$plate}_low, plate_{$width}_{$plate}_low)
    let high = v(top_{$width}_{$plate}_high, plate_{$width}_{$plate}_high)
    let charge_low = 2.5e3 * (low[last] - low[0])
    let charge_high = 2.5e3 * (high[last] - high[0])
    let charge_change = charge_high - charge_low
    echo "{$width}_{$plate}_low = $&charge_low"
    echo "{$width}_{$plate}_high = $&charge_high"
    echo "{$width}_{$plate}_change = $&charge_change"
  end
end
.endc

.end
