* DC gain of the CDS op-amp with VCVS stages
.include header.spice

* op-amp of figure 2.19 with ideal switches and stages
.subckt opamp inp inn out vdd vss
XS1 inn a phi1s phi1sb vdd vss ideal
XS2 inp c phi1s phi1sb vdd vss ideal
XS3 a c phi2 phi2b vdd vss ideal
XS4 t vu1 phi2e phi2eb vdd vss ideal
XS5 t vi2 phi1e phi1eb vdd vss ideal
XS6 h vi1 phi1 phi1b vdd vss ideal
XS7 h vref phi2 phi2b vdd vss ideal
C1 vi1 a {c1}
C2 vref c {c2}
Ct vi1 t {ct}
Ch h vu1 {ch}
Cf vi2 out {cf}
Cvi1 vi1 vss {cvi1}
Cmiller vi1 vu1 {cgd}
Cload out vss 5p
Vmid mid vss {vdd/2}
Vswitch switch vss 0.65
E1 vu1 mid switch vi1 {a1}
E3 vref switch switch vref {a1}
E2 out mid switch vi2 {a2}
Xphases phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b phases
Vstart start vss pwl(0 {vdd} 100n {vdd} 101n 0)
Sreset1 vi1 vu1 start vss ideal_reset
Sreset2 vi2 out start vss ideal_reset
.ends

* switch without channel charge
.subckt ideal A B CK CKB VDD VSS
Sswitch A B CK VSS ideal_switch
.ends
.model ideal_switch sw vt={vdd/2} vh=0 ron=1k roff=1e15
.model ideal_reset sw vt={vdd/2} vh=0 ron=1k roff=1e15

* phases with 1 ns edges, starting in the middle of phi1
.subckt phases phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b
Vphi1s phi1s 0 pulse({vdd} 0 120n 1n 1n 261n 500n)
Vphi1sb phi1sb 0 pulse(0 {vdd} 120n 1n 1n 261n 500n)
Vphi1e phi1e 0 pulse({vdd} 0 122.5n 1n 1n 258.5n 500n)
Vphi1eb phi1eb 0 pulse(0 {vdd} 122.5n 1n 1n 258.5n 500n)
Vphi1 phi1 0 pulse({vdd} 0 125n 1n 1n 256n 500n)
Vphi1b phi1b 0 pulse(0 {vdd} 125n 1n 1n 256n 500n)
Vphi2e phi2e 0 pulse(0 {vdd} 128n 1n 1n 245n 500n)
Vphi2eb phi2eb 0 pulse({vdd} 0 128n 1n 1n 245n 500n)
Vphi2 phi2 0 pulse(0 {vdd} 128n 1n 1n 250n 500n)
Vphi2b phi2b 0 pulse({vdd} 0 128n 1n 1n 250n 500n)
.ends

* unity-gain buffers 0.6 V apart
Vdd vdd 0 {vdd}
Vlow inp_low 0 {vdd/2-0.3}
Vhigh inp_high 0 {vdd/2+0.3}
Xlow inp_low out_low out_low vdd 0 opamp
Xhigh inp_high out_high out_high vdd 0 opamp

* The buffer error rings for about 25 periods after the reset, so the
* outputs are read in phi2 of the fortieth period. The network is linear
* and a0_db moves by under 1e-6 dB from reltol 1e-3 to 1e-6.
.options reltol=1e-3
.tran 1n 19.75u
.control
set numdgt=9
run

* compare the two buffers at the stop time, if reached
let last = length(time) - 1
if time[last] > 19.749u
  let step = v(out_high)[last] - v(out_low)[last]
  let a0 = step/(0.6 - step)
  let a0_db = 20*log10(abs(a0))
  print a0
  print a0_db
end
quit
.endc
.end
