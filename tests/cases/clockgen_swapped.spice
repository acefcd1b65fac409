* Clock generator stand-in with phi1s and phi1e swapped, and phi2e and phi2

* The edges of the phi1-side stand-in, with two pairs of outputs wired to
* each other's ports, so that phi1s falls after phi1e and phi2e after phi2.
* The bench must read lead_phi1s = -2.5 ns, lead_phi1e = 5.2 ns and
* lead_phi2e = -5.5 ns, which the lead rows refuse.
.subckt amret_clockgen CLK phi1e phi1eb phi1s phi1sb phi1 phi1b phi2 phi2b phi2e phi2eb VDD VSS
Vphi1s phi1s VSS pulse(0 {vdd} 19.900n 0.2n 0.2n 241.800n 500n)
Vphi1sb phi1sb VSS pulse({vdd} 0 19.860n 0.2n 0.2n 241.941n 500n)
Vphi1e phi1e VSS pulse(0 {vdd} 19.400n 0.2n 0.2n 244.800n 500n)
Vphi1eb phi1eb VSS pulse({vdd} 0 19.430n 0.2n 0.2n 244.700n 500n)
Vphi1 phi1 VSS pulse(0 {vdd} 20.900n 0.2n 0.2n 246.000n 500n)
Vphi1b phi1b VSS pulse({vdd} 0 20.890n 0.2n 0.2n 246.030n 500n)
Vphi2e phi2e VSS pulse({vdd} 0 10.900n 0.2n 0.2n 257.990n 500n)
Vphi2eb phi2eb VSS pulse(0 {vdd} 10.845n 0.2n 0.2n 258.070n 500n)
Vphi2 phi2 VSS pulse({vdd} 0 16.400n 0.2n 0.2n 253.300n 500n)
Vphi2b phi2b VSS pulse(0 {vdd} 16.445n 0.2n 0.2n 253.240n 500n)
* supply draw
Idraw VDD VSS 10u
.ends
