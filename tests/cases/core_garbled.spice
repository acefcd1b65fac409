* amret_gain_core with a device line cut short
.subckt amret_gain_core vi1 vu1 vref vi2 out IBIAS VDD VSS
X1 VSS__label7xt7 vi1__label0xt0 vu1__label1xt11 VSS__label7xt6 sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=2
X4 vu1__label1xt2 vi1 VSS sky130_fd_pr__nfet_01v8 w=6 l=2
.ends amret_gain_core
