S5 charge pump into the output integrator

* input level of A1 and A2 for a mid-supply output (4 um / 1 um nfet at 8 uA, tt), where vu1 also sits in steady state
.param vswitch=0.7

* supplies
Vsupply vdd 0 {vdd}
Vground vss 0 0

* two-phase clock, 3 ns gaps
Vphi1 phi1 0 pulse(0 {vdd} 3n 1n 1n 245n 500n)
Vphi1b phi1b 0 pulse({vdd} 0 3n 1n 1n 245n 500n)
Vphi2 phi2 0 pulse(0 {vdd} 253n 1n 1n 245n 500n)
Vphi2b phi2b 0 pulse({vdd} 0 253n 1n 1n 245n 500n)

* Ct, S4, Cf and A2 around one S5
.subckt pump_loop t vi2 out phi2 phi2b vdd vss
Vhold vi1 vss {vswitch}
Vreset vu1 vss {vswitch}
Vmid mid vss {vdd/2}
Vswitch switch vss {vswitch}
Ct vi1 t 1.24p
Xs4 t vu1 phi2 phi2b vdd vss amret_tgate_a
Cf vi2 out 1.24p
E2 drive mid switch vi2 1000
R2 drive out 2.8Meg
Cload out vss 5p

* gate capacitance of A2's input device
Cin2 vi2 vss 63f
.ends

* S5 as planned, dummies on vi2
Xs5_vi2 vi2_vi2 t_vi2 phi1 phi1b vdd vss amret_tgate_a
Xloop_vi2 t_vi2 vi2_vi2 out_vi2_side phi2 phi2b vdd vss pump_loop

* S5 with dummies on t
Xs5_t t_t vi2_t phi1 phi1b vdd vss amret_tgate_a
Xloop_t t_t vi2_t out_t_side phi2 phi2b vdd vss pump_loop

* S5 with dummies on both sides
Xs5_both t_both vi2_both phi1 phi1b vdd vss amret_tgate_s
Xloop_both t_both vi2_both out_both_sides phi2 phi2b vdd vss pump_loop

* S5 without dummies
Xs5_none t_none vi2_none phi1 phi1b vdd vss amret_tgate_n
Xloop_none t_none vi2_none out_no_dummy phi2 phi2b vdd vss pump_loop

* S5 as a switch without channel charge, so that only S4 moves charge
Sideal t_ideal vi2_ideal phi1 vss ideal_switch
Xloop_ideal t_ideal vi2_ideal out_ideal_switch phi2 phi2b vdd vss pump_loop
.model ideal_switch sw vt={vdd/2} vh=0 ron=1k roff=1e15

* Start t and vi2 at the switching point and OUT at mid-supply, because no switch is closed at the operating point.
.ic v(t_vi2)={vswitch} v(vi2_vi2)={vswitch} v(out_vi2_side)={vdd/2}
.ic v(t_t)={vswitch} v(vi2_t)={vswitch} v(out_t_side)={vdd/2}
.ic v(t_both)={vswitch} v(vi2_both)={vswitch} v(out_both_sides)={vdd/2}
.ic v(t_none)={vswitch} v(vi2_none)={vswitch} v(out_no_dummy)={vdd/2}
.ic v(t_ideal)={vswitch} v(vi2_ideal)={vswitch} v(out_ideal_switch)={vdd/2}

* Tighten reltol to resolve a few aC per period.
.options reltol=1e-6

.control
* run 10 periods of start-up and 20 measured periods
echo "s5_pump: 30 clock periods, five S5 variants"
tran 0.5n 15u 0 0.5n
linearize v(out_vi2_side) v(out_t_side) v(out_both_sides) v(out_no_dummy) v(out_ideal_switch)

* Sample OUT at the end of phi2, when vi2 is isolated and settled.
let first = 9990
let last = 29990
foreach side vi2_side t_side both_sides no_dummy ideal_switch
  let loss = 1.24e-12 * (v(out_$side)[last] - v(out_$side)[first]) / 20 * 1e15
  let offset = loss / 1.24 * 1e3
  echo "loss_{$side}_fc = $&loss"
  echo "offset_{$side}_uv = $&offset"
end

* time constant of the A2 loop, from OUT at 17 ns and 57 ns into phi1
let settled = v(out_vi2_side)[10490]
let early = v(out_vi2_side)[10040] - settled
let late = v(out_vi2_side)[10120] - settled
let tau = 40 / ln(early / late)
echo "a2_tau_ns = $&tau"
.endc

.end
