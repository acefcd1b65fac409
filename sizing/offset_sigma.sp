* Charge left by the op-amp's switches over mismatch samples

.include header.spice
.csparam copies={copies}
.csparam c1={c1}
.csparam c2={c2}
.csparam ct={ct}
.csparam cvi1={cvi1}

* Tighten reltol, chgtol and gmin, because a side's charge is a few
* hundredths of a femtocoulomb. Three copies at tt moved by under 0.0001 fC
* at reltol 1e-7 (2026-12-24).
.options klu reltol=1e-5 chgtol=1e-18 gmin=1e-15

Vdd vdd 0 {vdd}

* Phases for one period from the middle of phi1
*
* The edges take 1 ns, as in the benches' ideal phases, at the clock
* generator's ff spacings. phi1s, phi1e and phi1 fall 2.5 ns apart, phi2e
* falls 5 ns before phi2, and every phi1 edge is 2 ns from every phi2 edge.
* No phase rises again, so every counted side floats to the end of the run.
Vphi1s phi1s 0 pwl(0 {vdd} 120n {vdd} 121n 0)
Vphi1sb phi1sb 0 pwl(0 0 120n 0 121n {vdd})
Vphi1e phi1e 0 pwl(0 {vdd} 122.5n {vdd} 123.5n 0)
Vphi1eb phi1eb 0 pwl(0 0 122.5n 0 123.5n {vdd})
Vphi1 phi1 0 pwl(0 {vdd} 125n {vdd} 126n 0)
Vphi1b phi1b 0 pwl(0 0 125n 0 126n {vdd})
Vphi2e phi2e 0 pwl(0 0 128n 0 129n {vdd} 374n {vdd} 375n 0)
Vphi2eb phi2eb 0 pwl(0 {vdd} 128n {vdd} 129n 0 374n 0 375n {vdd})
Vphi2 phi2 0 pwl(0 0 128n 0 129n {vdd} 379n {vdd} 380n 0)
Vphi2b phi2b 0 pwl(0 {vdd} 128n {vdd} 129n 0 379n 0 380n {vdd})

* One switch set, each gate with the capacitance of its sides
*
* Floating sides are biased through 1 Gohm, because a node with only
* capacitors on it has no operating point. Note that 1 Tohm loses to the
* junctions, and the operating point then fails and starts the floating
* sides near 0 V. The stages cannot move within an edge, so the far plate
* of every capacitor is tied to ground.
.subckt switch_set phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd
Vmid mid 0 {vdd/2}
Vsum sum 0 {vsum}

* S1 and S2 from the inputs
xs1 s1_a s1_inn phi1s phi1sb vdd 0 amret_tgate_a
Cs1_a s1_a 0 {c1}
Vs1_inn s1_inn 0 {vdd/2}
xs2 s2_c s2_inp phi1s phi1sb vdd 0 amret_tgate_a
Cs2_c s2_c 0 {c2}
Vs2_inp s2_inp 0 {vdd/2}

* S3 between a and c
xs3 s3_a s3_c phi2 phi2b vdd 0 amret_tgate_u
Cs3_a s3_a 0 {c1}
Cs3_c s3_c 0 {c2}
Rs3_a s3_a mid 1G
Rs3_c s3_c mid 1G

* S4 between t and vu1
xs4 s4_t s4_vu1 phi2e phi2eb vdd 0 amret_tgate_a
Cs4_t s4_t 0 {ct}
Cs4_vu1 s4_vu1 0 {ch}
Rs4_t s4_t sum 1G
Rs4_vu1 s4_vu1 sum 1G

* S5 between t and vi2
xs5 s5_t s5_vi2 phi1e phi1eb vdd 0 amret_tgate_s
Cs5_t s5_t 0 {ct}
Cs5_vi2 s5_vi2 0 {cf}
Rs5_t s5_t sum 1G
Rs5_vi2 s5_vi2 sum 1G

* S6 between vi1 and h
xs6 s6_vi1 s6_h phi1 phi1b vdd 0 amret_tgate_a
Cs6_vi1 s6_vi1 0 {cvi1}
Cs6_h s6_h 0 {ch}
Rs6_vi1 s6_vi1 sum 1G
Rs6_h s6_h sum 1G
.ends

xset1 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset2 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset3 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset4 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset5 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset6 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset7 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset8 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset9 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset10 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset11 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset12 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset13 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset14 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset15 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset16 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset17 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset18 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset19 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset20 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset21 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset22 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset23 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset24 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset25 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset26 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset27 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset28 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset29 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset30 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset31 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset32 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset33 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset34 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset35 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset36 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset37 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset38 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset39 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set
xset40 phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd switch_set

.control
set noaskquit
echo "offset_sigma: $&copies switch sets over one period"
if copies > 40 | copies < 2
  echo "offset_sigma: the deck holds 40 switch sets, not $&copies"
  quit 1
end
tran 1n 500n
linearize

* Charge that each side holds after its edge, on a 1 ns grid
*
* Each side is read 2 ns before its edge and 20 ns or more after it. S3's
* closing residue is the charge that a and c together gain while S3 closes.
define side(node, cap, before, after) cap * (node[after] - node[before])
let k = 1
while k <= copies
  set a1 = "xset{$&k}.s1_a"
  set c2 = "xset{$&k}.s2_c"
  set a3 = "xset{$&k}.s3_a"
  set c3 = "xset{$&k}.s3_c"
  set t4 = "xset{$&k}.s4_t"
  set t5 = "xset{$&k}.s5_t"
  set i6 = "xset{$&k}.s6_vi1"

  * Print only what was read
  * A missing node leaves the 1e99 in place, without a word from ngspice.
  let q = 1e99
  let q = side(v($a1), c1, 118, 150)
  if abs(q) < 1e98
    echo "q_s1_a_$&k = $&q"
  end
  let q = 1e99
  let q = side(v($c2), c2, 118, 150)
  if abs(q) < 1e98
    echo "q_s2_c_$&k = $&q"
  end
  let q = 1e99
  let q = side(v($a3), c1, 126, 370) + side(v($c3), c2, 126, 370)
  if abs(q) < 1e98
    echo "q_s3_close_$&k = $&q"
  end
  let q = 1e99
  let q = side(v($a3), c1, 377, 400)
  if abs(q) < 1e98
    echo "q_s3_a_$&k = $&q"
  end
  let q = 1e99
  let q = side(v($c3), c2, 377, 400)
  if abs(q) < 1e98
    echo "q_s3_c_$&k = $&q"
  end
  let q = 1e99
  let q = side(v($t4), ct, 372, 400)
  if abs(q) < 1e98
    echo "q_s4_t_$&k = $&q"
  end
  let q = 1e99
  let q = side(v($t5), ct, 120, 150)
  if abs(q) < 1e98
    echo "q_s5_t_$&k = $&q"
  end
  let q = 1e99
  let q = side(v($i6), cvi1, 123, 150)
  if abs(q) < 1e98
    echo "q_s6_vi1_$&k = $&q"
  end
  let k = k + 1
end
quit
.endc

.end
