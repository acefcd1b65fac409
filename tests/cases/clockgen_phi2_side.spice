* Clock generator stand-in, overlap after phi2 falls

* Edges cross mid-supply at these times in ns after each period starts at
* a multiple of 500 ns, with 0.2 ns ramps:
*   phi1s  rise 19.000  fall 261.000   phi1sb fall 18.899  rise 261.030
*   phi1e  rise 20.200  fall 263.400   phi1eb fall 20.285  rise 263.380
*   phi1   rise 17.600  fall 266.000   phi1b  fall 17.540  rise 266.010
*   phi2e  fall 12.000  rise 269.300   phi2eb rise 11.965  fall 269.375
*   phi2   fall 18.000  rise 268.500   phi2b  rise 18.005  fall 268.450
.subckt amret_clockgen CLK phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b VDD VSS
Vphi1s phi1s VSS pulse(0 {vdd} 18.900n 0.2n 0.2n 241.800n 500n)
Vphi1sb phi1sb VSS pulse({vdd} 0 18.799n 0.2n 0.2n 241.931n 500n)
Vphi1e phi1e VSS pulse(0 {vdd} 20.100n 0.2n 0.2n 243.000n 500n)
Vphi1eb phi1eb VSS pulse({vdd} 0 20.185n 0.2n 0.2n 242.895n 500n)
Vphi1 phi1 VSS pulse(0 {vdd} 17.500n 0.2n 0.2n 248.200n 500n)
Vphi1b phi1b VSS pulse({vdd} 0 17.440n 0.2n 0.2n 248.270n 500n)
Vphi2e phi2e VSS pulse({vdd} 0 11.900n 0.2n 0.2n 257.100n 500n)
Vphi2eb phi2eb VSS pulse(0 {vdd} 11.865n 0.2n 0.2n 257.210n 500n)
Vphi2 phi2 VSS pulse({vdd} 0 17.900n 0.2n 0.2n 250.300n 500n)
Vphi2b phi2b VSS pulse(0 {vdd} 17.905n 0.2n 0.2n 250.245n 500n)
* supply draw
Idraw VDD VSS 25u
.ends
