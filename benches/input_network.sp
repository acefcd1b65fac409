Input network charge into vi1 at two input levels

* input level of A1 for a mid-supply output (4 um / 1 um nfet at 8 uA, tt)
.param vswitch=0.7

* supplies, and the two levels of the gain bench
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vlow low 0 {vdd/2-0.3}
Vhigh high 0 {vdd/2+0.3}

* two-phase clock, 3 ns gaps
Vphi1 phi1 0 pulse(0 {vdd} 3n 1n 1n 245n 500n)
Vphi1b phi1b 0 pulse({vdd} 0 3n 1n 1n 245n 500n)
Vphi2 phi2 0 pulse(0 {vdd} 253n 1n 1n 245n 500n)
Vphi2b phi2b 0 pulse({vdd} 0 253n 1n 1n 245n 500n)

* Rise the early phases with phi1 and end them early, so that no gap to phi2 gets shorter.
Vphi1e phi1e 0 pulse(0 {vdd} 3n 1n 1n 240n 500n)
Vphi1eb phi1eb 0 pulse({vdd} 0 3n 1n 1n 240n 500n)
Vphi1s phi1s 0 pulse(0 {vdd} 3n 1n 1n 145n 500n)
Vphi1sb phi1sb 0 pulse({vdd} 0 3n 1n 1n 145n 500n)

* network of figure 2.19 up to Cf
* Keep S5 and A2 in, because in order b they hold t on vi2 while S1 and S2 open.
.subckt input_network inp inn sample sampleb hold holdb phi2 phi2b vu1 out vdd vss
C1 vi1 a 2.47p
C2 vref c 2.47p
Ct vi1 t 1.24p
Ch h vu1 1.24p
Cf vi2 out 1.24p
Xs1 a inn sample sampleb vdd vss amret_tgate_a
Xs2 c inp sample sampleb vdd vss amret_tgate_a
Xs3 a c phi2 phi2b vdd vss amret_tgate_s
Xs4 t vu1 phi2 phi2b vdd vss amret_tgate_a
Xs5 vi2 t hold holdb vdd vss amret_tgate_s
Xs6 vi1 h hold holdb vdd vss amret_tgate_a
Xs7 h vref phi2 phi2b vdd vss amret_tgate_n

* A1, and its replica A3 holding vref at the same input level
Vmid mid vss {vdd/2}
Vswitch switch vss {vswitch}
E1 drive1 mid switch vi1 120
R1 drive1 vu1 0.5Meg
Cout1 vu1 vss 0.3p
E3 drive3 switch switch vref 120
R3 drive3 vref 0.5Meg
Cout3 vref vss 0.3p

* A2 with the output load, biased at the same switching point as A1
E2 drive2 mid switch vi2 1000
R2 drive2 out 2.8Meg
Cload out vss 5p

* gate capacitance of the input devices (4 um / 1 um for A1, three times as wide for A2)
Cin1 vi1 vss 21f
Cin2 vi2 vss 63f
.ends

* the same network with every switch but S1 and S2 free of channel charge
.subckt input_network_s1s2 inp inn sample sampleb hold holdb phi2 phi2b vu1 out vdd vss
C1 vi1 a 2.47p
C2 vref c 2.47p
Ct vi1 t 1.24p
Ch h vu1 1.24p
Cf vi2 out 1.24p
Xs1 a inn sample sampleb vdd vss amret_tgate_a
Xs2 c inp sample sampleb vdd vss amret_tgate_a
Ss3 a c phi2 vss ideal_switch
Ss4 t vu1 phi2 vss ideal_switch
Ss5 vi2 t hold vss ideal_switch
Ss6 vi1 h hold vss ideal_switch
Ss7 h vref phi2 vss ideal_switch

Vmid mid vss {vdd/2}
Vswitch switch vss {vswitch}
E1 drive1 mid switch vi1 120
R1 drive1 vu1 0.5Meg
Cout1 vu1 vss 0.3p
E3 drive3 switch switch vref 120
R3 drive3 vref 0.5Meg
Cout3 vref vss 0.3p

E2 drive2 mid switch vi2 1000
R2 drive2 out 2.8Meg
Cload out vss 5p

* gate capacitance of the input devices (4 um / 1 um for A1, three times as wide for A2)
Cin1 vi1 vss 21f
Cin2 vi2 vss 63f
.ends
.model ideal_switch sw vt={vdd/2} vh=0 ron=1k roff=1e15

* order a: S5 and S6 open on phi1e, 5 ns before S1 and S2
Xa_low low low phi1 phi1b phi1e phi1eb phi2 phi2b vu1_a_low out_a_low vdd vss input_network
Xa_high high high phi1 phi1b phi1e phi1eb phi2 phi2b vu1_a_high out_a_high vdd vss input_network

* order b: S1 and S2 open 100 ns before S5 and S6
Xb_low low low phi1s phi1sb phi1 phi1b phi2 phi2b vu1_b_low out_b_low vdd vss input_network
Xb_high high high phi1s phi1sb phi1 phi1b phi2 phi2b vu1_b_high out_b_high vdd vss input_network

* S1 and S2 alone, in both orders
Xia_low low low phi1 phi1b phi1e phi1eb phi2 phi2b vu1_ia_low out_ia_low vdd vss input_network_s1s2
Xia_high high high phi1 phi1b phi1e phi1eb phi2 phi2b vu1_ia_high out_ia_high vdd vss input_network_s1s2
Xib_low low low phi1s phi1sb phi1 phi1b phi2 phi2b vu1_ib_low out_ib_low vdd vss input_network_s1s2
Xib_high high high phi1s phi1sb phi1 phi1b phi2 phi2b vu1_ib_high out_ib_high vdd vss input_network_s1s2

* Start every floating node near its settled level, because no switch is closed at the operating point.
.ic v(xa_low.a)={vdd/2-0.3} v(xa_low.c)={vdd/2-0.3} v(xa_low.vi1)={vswitch} v(xa_low.h)={vswitch} v(xa_low.vref)={vswitch}
.ic v(xa_low.t)={vswitch} v(vu1_a_low)={vdd/2} v(xa_low.vi2)={vswitch} v(out_a_low)={vdd/2}
.ic v(xa_high.a)={vdd/2+0.3} v(xa_high.c)={vdd/2+0.3} v(xa_high.vi1)={vswitch} v(xa_high.h)={vswitch} v(xa_high.vref)={vswitch}
.ic v(xa_high.t)={vswitch} v(vu1_a_high)={vdd/2} v(xa_high.vi2)={vswitch} v(out_a_high)={vdd/2}
.ic v(xb_low.a)={vdd/2-0.3} v(xb_low.c)={vdd/2-0.3} v(xb_low.vi1)={vswitch} v(xb_low.h)={vswitch} v(xb_low.vref)={vswitch}
.ic v(xb_low.t)={vswitch} v(vu1_b_low)={vdd/2} v(xb_low.vi2)={vswitch} v(out_b_low)={vdd/2}
.ic v(xb_high.a)={vdd/2+0.3} v(xb_high.c)={vdd/2+0.3} v(xb_high.vi1)={vswitch} v(xb_high.h)={vswitch} v(xb_high.vref)={vswitch}
.ic v(xb_high.t)={vswitch} v(vu1_b_high)={vdd/2} v(xb_high.vi2)={vswitch} v(out_b_high)={vdd/2}
.ic v(xia_low.a)={vdd/2-0.3} v(xia_low.c)={vdd/2-0.3} v(xia_low.vi1)={vswitch} v(xia_low.h)={vswitch} v(xia_low.vref)={vswitch}
.ic v(xia_low.t)={vswitch} v(vu1_ia_low)={vdd/2} v(xia_low.vi2)={vswitch} v(out_ia_low)={vdd/2}
.ic v(xia_high.a)={vdd/2+0.3} v(xia_high.c)={vdd/2+0.3} v(xia_high.vi1)={vswitch} v(xia_high.h)={vswitch} v(xia_high.vref)={vswitch}
.ic v(xia_high.t)={vswitch} v(vu1_ia_high)={vdd/2} v(xia_high.vi2)={vswitch} v(out_ia_high)={vdd/2}
.ic v(xib_low.a)={vdd/2-0.3} v(xib_low.c)={vdd/2-0.3} v(xib_low.vi1)={vswitch} v(xib_low.h)={vswitch} v(xib_low.vref)={vswitch}
.ic v(xib_low.t)={vswitch} v(vu1_ib_low)={vdd/2} v(xib_low.vi2)={vswitch} v(out_ib_low)={vdd/2}
.ic v(xib_high.a)={vdd/2+0.3} v(xib_high.c)={vdd/2+0.3} v(xib_high.vi1)={vswitch} v(xib_high.h)={vswitch} v(xib_high.vref)={vswitch}
.ic v(xib_high.t)={vswitch} v(vu1_ib_high)={vdd/2} v(xib_high.vi2)={vswitch} v(out_ib_high)={vdd/2}

* Tighten reltol, because 1e-5 moves the change between levels by 0.004 fC.
.options reltol=1e-6

.control
* run 10 periods of start-up and 20 measured periods
echo "input_network: 30 clock periods, orders a and b at 0.6 V and 1.2 V, all gates and S1 and S2 alone"
tran 0.5n 15u 0 0.5n
linearize v(out_a_low) v(out_a_high) v(out_b_low) v(out_b_high) v(out_ia_low) v(out_ia_high) v(out_ib_low) v(out_ib_high) v(vu1_a_high) v(vu1_b_high)

* Charge that reaches vi1 is handed on by Ct to Cf in the next phi1, so it is read as Cf times the drift of OUT.
let first = 9990
let last = 29990
foreach order a b
  foreach level low high
    let drift = (v(out_{$order}_$level)[last] - v(out_{$order}_$level)[first]) / 20
    let charge_$level = 1.24e-12 * drift * 1e15
  end
  let change = charge_high - charge_low
  echo "charge_{$order}_low_fc = $&charge_low"
  echo "charge_{$order}_high_fc = $&charge_high"
  echo "change_{$order}_fc = $&change"
end
foreach order a b
  let low = v(out_i{$order}_low)[last] - v(out_i{$order}_low)[first]
  let high = v(out_i{$order}_high)[last] - v(out_i{$order}_high)[first]
  let change = 1.24e-12 * (high - low) / 20 * 1e15
  echo "change_{$order}_s1_s2_fc = $&change"
end

* time constant of the A1 loop, from vu1 at 47 ns and 87 ns into phi2
foreach order a b
  let settled = v(vu1_{$order}_high)[10990]
  let early = v(vu1_{$order}_high)[10600] - settled
  let late = v(vu1_{$order}_high)[10680] - settled
  let tau = 40 / ln(early / late)
  echo "a1_tau_{$order}_ns = $&tau"
end
.endc

.end
