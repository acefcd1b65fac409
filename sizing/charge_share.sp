* Shared charge of two precharged MIM capacitors
.include header.spice

* capacitors with their other plates at ground
XC1 top1 0 sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_l}
XC2 top2 0 sky130_fd_pr__cap_mim_m3_1 w={c2_w} l={c2_l}

* gate between them, side A on C1
Vsense top1 a 0
Xgate a top2 ck ckb vdd 0 amret_tgate_s
Vdd vdd 0 {vdd}
Vck ck 0 pulse(0 {vdd} 10n 1n 1n 1u 2u)
Vckb ckb 0 pulse({vdd} 0 10n 1n 1n 1u 2u)

* precharge switches, open 5 ns before the gate starts to close
Vp1 p1 0 {v1}
Vp2 p2 0 {v2}
Vhold hold 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
Sp1 p1 top1 hold 0 precharge
Sp2 p2 top2 hold 0 precharge
.model precharge sw vt={vdd/2} vh=0 ron=10 roff=1e15

* Keep reltol at 1e-4. Both figures agree to 1e-5 from 1e-3 down to 1e-6.
.options klu reltol=1e-4
.tran 10p 60n
.control
set numdgt=9
run

* report charge through the gate and the shared level
let charge = integ(i(vsense))
let last = length(time) - 1

* Print nothing when the run stopped short, so that a truncated run is
* never read as a result.
if time[last] > 59.9n
  let shared_fc = charge[last]*1e15
  let final_v = v(top1)[last]
  print shared_fc
  print final_v
end
quit
.endc
.end
