* Input network of the op-amp, shared by the study benches

* Bias of the gain core, and the start of the network
*
* Both stages are closed on themselves until 100 ns, which sets vi1 and
* vi2 without an initial condition, and the ideal reset switches open
* without charge before the first sample.
.subckt start vi1 vu1 vi2 out ibias vdd vss
Ibias vdd ibias 2u
Vstart start vss pwl(0 {vdd} 100n {vdd} 101n 0)
Sreset1 vi1 vu1 start vss reset_switch
Sreset2 vi2 out start vss reset_switch
.ends

* The same network with ideal capacitors and VCVS stages
*
* A1, A3 and A2 have gains of 120, 120 and 1000 about a switching point
* of 0.65 V, loop time constants of about 35 ns and 40 ns, and about
* 2/3 Cox W L of their input devices (24 um / 2 um and 36 um / 2 um).
.subckt network_behavioural a c t h vi1 vi2 vu1 vref out vdd vss
C1 vi1 a 2.47p
C2 vref c 2.47p
Ct vi1 t 1.24p
Ch h vu1 1.24p
Cf vi2 out 1.24p
Vmid mid vss {vdd/2}
Vswitch switch vss 0.65
E1 drive1 mid switch vi1 120
R1 drive1 vu1 0.5Meg
Cout1 vu1 vss 0.3p
E3 drive3 switch switch vref 120
R3 drive3 vref 0.5Meg
Cout3 vref vss 0.3p
E2 drive2 mid switch vi2 1000
R2 drive2 out 2.8Meg
Cload out vss 5p
Cin1 vi1 vss 270f
Cin2 vi2 vss 400f
Vstart start vss pwl(0 {vdd} 100n {vdd} 101n 0)
Sreset1 vi1 vu1 start vss reset_switch
Sreset2 vi2 out start vss reset_switch
.ends
.model reset_switch sw vt={vdd/2} vh=0 ron=1k roff=1e15

* Switch without channel charge, with the pins of the gate cells
.subckt ideal A B CK CKB VDD VSS
Sswitch A B CK VSS charge_free_switch
.ends
.model charge_free_switch sw vt={vdd/2} vh=0 ron=1k roff=1e15

* Phases with 1 ns edges, starting in the middle of phi1
*
* phi1s, phi1e and phi1 fall 2.5 ns apart, phi2e falls 5 ns before phi2,
* and every phi1 edge is 2 ns from every phi2 edge, the gaps that the
* clock generator holds at ff.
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
