* Amplifier stages and their bias

* End dummies have gate, source and drain on one rail, so LVS drops them
* and they are left out here.
.subckt amret_gain_core vi1 vu1 vref vi2 out IBIAS VDD VSS
* bias: diode and NMOS mirror at 1:2, 2 fingers of 2/4 for each unit
XNB1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XNB2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XNM1 pbias IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XNM2 pbias IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XNM3 pbias IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XNM4 pbias IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
* PMOS mirror at 1:4:4:6, 2 fingers of 2/3 for each unit
XPR1 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XPR2 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XP11 vu1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XP12 vu1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XP13 vu1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XP14 vu1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XP15 vu1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XP16 vu1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XP17 vu1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XP18 vu1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XP31 vref pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XP32 vref pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XP33 vref pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XP34 vref pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XP35 vref pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XP36 vref pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XP37 vref pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XP38 vref pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XP21 out pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XP22 out pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XP23 out pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XP24 out pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XP25 out pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XP26 out pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XP27 out pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XP28 out pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XP29 out pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XP210 out pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XP211 out pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XP212 out pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
* A1 and A3, one matched pair
XA11 vu1 vi1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2
XA12 vu1 vi1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2
XA13 vu1 vi1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2
XA14 vu1 vi1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2
XA31 vref vref VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2
XA32 vref vref VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2
XA33 vref vref VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2
XA34 vref vref VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2
* A2 at the same current density
XA21 out vi2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2
XA22 out vi2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2
XA23 out vi2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2
XA24 out vi2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2
XA25 out vi2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2
XA26 out vi2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2
.ends
