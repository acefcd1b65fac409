* Clock generator stand-in, smallest gap after phi1 falls

* Edges cross mid-supply at these times in ns after each period starts at
* a multiple of 500 ns, with 0.2 ns ramps:
*   phi1s  rise 20.000  fall 262.000   phi1sb fall 19.960  rise 262.101
*   phi1e  rise 19.500  fall 264.500   phi1eb fall 19.530  rise 264.430
*   phi1   rise 21.000  fall 267.200   phi1b  fall 20.990  rise 267.220
*   phi2e  fall 11.000  rise 269.190   phi2eb rise 10.945  fall 269.215
*   phi2   fall 16.500  rise 270.000   phi2b  rise 16.545  fall 269.985
.subckt amret_clockgen CLK phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b VDD VSS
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
