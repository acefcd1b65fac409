S5 charge pump into the output integrator

* supplies and levels
Vsupply vdd 0 {vdd}
Vground vss 0 0

* two-phase clock, 3 ns gaps
Vphi1 phi1 0 pulse(0 {vdd} 3n 1n 1n 245n 500n)
Vphi1b phi1b 0 pulse({vdd} 0 3n 1n 1n 245n 500n)
Vphi2 phi2 0 pulse(0 {vdd} 253n 1n 1n 245n 500n)
Vphi2b phi2b 0 pulse({vdd} 0 253n 1n 1n 245n 500n)

* Ct, S4, Cf and A2 around one S5
.subckt pump_loop t vi2 out phi2 phi2b vdd vss
Vhold vi1 vss {vdd/2}
Vreset vu1 vss {vdd/2}
Vmid mid vss {vdd/2}
Ct vi1 t 1.24p
Xs4 t vu1 phi2 phi2b vdd vss amret_tgate_a
Cf vi2 out 1.24p
Eamp drive mid mid vi2 1000
Rout drive out 3.6Meg
Cload out vss 5p
.ends

* S5 with the dummy on vi2 only
Xs5_vi2 vi2_vi2 t_vi2 phi1 phi1b vdd vss amret_tgate_a
Xloop_vi2 t_vi2 vi2_vi2 out_vi2 phi2 phi2b vdd vss pump_loop

* S5 with the dummy on t only
Xs5_t t_t vi2_t phi1 phi1b vdd vss amret_tgate_a
Xloop_t t_t vi2_t out_t phi2 phi2b vdd vss pump_loop

* S5 with dummies on both sides
Xs5_both t_both vi2_both phi1 phi1b vdd vss amret_tgate_s
Xloop_both t_both vi2_both out_both phi2 phi2b vdd vss pump_loop

* S5 without dummies
Xs5_none t_none vi2_none phi1 phi1b vdd vss amret_tgate_n
Xloop_none t_none vi2_none out_none phi2 phi2b vdd vss pump_loop

* S5 as an ideal switch, for the drift of S4 alone
Sideal t_ideal vi2_ideal phi1 vss ideal_switch
Xloop_ideal t_ideal vi2_ideal out_ideal phi2 phi2b vdd vss pump_loop
.model ideal_switch sw vt={vdd/2} vh=0 ron=1k roff=1e15

.ic v(vi2_vi2)={vdd/2} v(out_vi2)={vdd/2} v(t_vi2)={vdd/2}
.ic v(vi2_t)={vdd/2} v(out_t)={vdd/2} v(t_t)={vdd/2}
.ic v(vi2_both)={vdd/2} v(out_both)={vdd/2} v(t_both)={vdd/2}
.ic v(vi2_none)={vdd/2} v(out_none)={vdd/2} v(t_none)={vdd/2}
.ic v(vi2_ideal)={vdd/2} v(out_ideal)={vdd/2} v(t_ideal)={vdd/2}

.options reltol=1e-5 abstol=1e-15 chgtol=1e-19

.control
* run 10 periods of start-up and 20 measured periods
tran 0.5n 15u 0 0.5n
linearize v(out_vi2) v(out_t) v(out_both) v(out_none) v(out_ideal)

* sample OUT at the end of phi2, when vi2 is isolated and settled
let first = 9990
let last = 29990
let periods = 20

foreach case vi2 t both none ideal
  let drift = (v(out_$case)[last] - v(out_$case)[first]) / periods
  let loss = 1.24e-12 * drift * 1e15
  let offset = loss * 1e-15 / 1.24e-12 * 1e6
  echo "cf_loss_$case = $&loss"
  echo "offset_$case = $&offset"
end
.endc

.end
