* NMOS bias mirror

* The end dummies have gate, source and drain on one rail, so LVS drops
* them and they are left out here.
.subckt amret_mirror_n IBIAS pbias VSS
XR1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XR2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XO1 pbias IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XO2 pbias IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XO3 pbias IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XO4 pbias IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
.ends
