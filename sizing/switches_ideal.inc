* Charge-free switches of the op-amp

.subckt switch_set inp inn a c t h vi1 vi2 vu1 vref vdd phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b
S1 inn a phi1s 0 charge_free_switch
S2 inp c phi1s 0 charge_free_switch
S3 a c phi2 0 charge_free_switch
S4 t vu1 phi2e 0 charge_free_switch
S5 t vi2 phi1e 0 charge_free_switch
S6 vi1 h phi1 0 charge_free_switch
S7 h vref phi2 0 charge_free_switch
.ends
.model charge_free_switch sw vt={vdd/2} vh=0 ron=1k roff=1e15
