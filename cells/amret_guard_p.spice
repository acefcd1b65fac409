* Nfet inside a p+ substrate ring

.subckt amret_guard_p D G S VSS
XM1 D G S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends
