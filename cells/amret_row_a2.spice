* Input device of A2

* The end dummies have gate, source and drain on one rail, so LVS drops
* them and they are left out here.
.subckt amret_row_a2 vi2 out VSS
XM1 out vi2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2
XM2 out vi2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2
XM3 out vi2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2
XM4 out vi2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2
XM5 out vi2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2
XM6 out vi2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2
.ends
