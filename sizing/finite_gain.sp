* Finite-gain error of the CDS amplifier, plain and with hold capacitor
.include header.spice

* phases, 4 ns apart, starting in phi1
Vphi1 phi1 0 pulse({vdd} 0 245n 1n 1n 253n 500n)
Vphi2 phi2 0 pulse(0 {vdd} 250n 1n 1n 244n 500n)
Vstart start 0 pwl(0 {vdd} 100n {vdd} 101n 0)

* input step on V1, V2 at ground
Vin in 0 pwl(0 0 50n 0 51n {vs})
Vgoal goal 0 {vs*c1/c2}

* plain amplifier (figure 2.7)
Cin1 in1 vi_p {c1}
Sin1 in in1 phi1 0 ideal
Sgnd1 in1 0 phi2 0 ideal
Cfb1 vi_p x_p {c2}
Sclear1 x_p 0 phi1 0 ideal
Sfb1 x_p vu_p phi2 0 ideal
Sbuffer vi_p vu_p phi1 0 ideal
Sreset1 vi_p vu_p start 0 ideal
Eplain vu_p 0 0 vi_p {gain}

* amplifier with hold capacitor (figure 2.9)
Cin2 in2 vi_h {c1}
Sin2 in in2 phi1 0 ideal
Sgnd2 in2 0 phi2 0 ideal
Cfb2 vi_h x_h {c2}
Sclear2 x_h 0 phi1 0 ideal
Sfb2 x_h vu_h phi2 0 ideal
Chold h vu_h {ch}
Shold h vi_h phi1 0 ideal
Ssample h 0 phi2 0 ideal
Sreset2 vi_h vu_h start 0 ideal
Ehold vu_h 0 0 vi_h {gain}

.model ideal sw vt={vdd/2} vh=0 ron=1k roff=1e15

* The network is linear, so the default reltol is enough. Both errors
* agree to seven digits from 1e-3 down to 1e-6.
.options reltol=1e-3
.tran 1n 4990n
.control
set numdgt=9
run

* read both outputs 5 ns before the end of the tenth phi2, if reached
let last = length(time) - 1
if time[last] > 4989n
  let error_plain = v(goal)[last]/v(vu_p)[last] - 1
  let error_hold = v(goal)[last]/v(vu_h)[last] - 1
  print error_plain
  print error_hold
end
quit
.endc
.end
