* Switches of the op-amp as drawn

* The dummies face a, c, t and vi1, as the switch table places them.
.subckt switch_set inp inn a c t h vi1 vi2 vu1 vref vdd phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b
xs1 a inn phi1s phi1sb vdd 0 amret_tgate_a
xs2 c inp phi1s phi1sb vdd 0 amret_tgate_a
xs3 a c phi2 phi2b vdd 0 amret_tgate_u
xs4 t vu1 phi2e phi2eb vdd 0 amret_tgate_a
xs5 t vi2 phi1e phi1eb vdd 0 amret_tgate_s
xs6 vi1 h phi1 phi1b vdd 0 amret_tgate_a
xs7 h vref phi2 phi2b vdd 0 amret_tgate_n
.ends
