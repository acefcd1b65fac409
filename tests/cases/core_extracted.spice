* amret_gain_core, a cut written for the stage-device reader
.subckt amret_gain_core vi1 vu1 vref vi2 out IBIAS VDD VSS
X1 VSS__label7xt7 vi1__label0xt0 vu1__label1xt11 VSS__label7xt6 sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=2
X2 VDD__label6xt25 pbias__a_858_752t14 vu1__label1xt0 VDD__label6xt24 sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=3
X3 vu1__label1xt2 pbias__a_858_752t29 VDD__label6xt37 VDD__label6xt36 sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=3
X4 vu1__label1xt9 vi1__label0xt3 VSS__label7xt1 VSS__label7xt0 sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=2
X5 vref__label2xt9 vref__label2xt8 VSS__label7xt58 VSS__label7xt57 sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=2
X6 vref__label2xt3 pbias__a_858_752t25 VDD__label6xt31 VDD__label6xt30 sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=3
X7 VSS__label7xt33 VSS__label7xt31 VSS__label7xt33 VSS__label7xt32 sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0 ps=0 w=6 l=2
R0 vi1 vi1__label0xt0 12.5
C0 vu1 VSS 0.41f
.ends amret_gain_core
