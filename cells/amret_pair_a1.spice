* Input pair of A1 and A3

* The end dummies have gate, source and drain on VSS, so LVS drops them
* and they are left out here.
.subckt amret_pair_a1 GA GB DA DB VSS
XA1 DA GA VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2
XA2 DA GA VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2
XA3 DA GA VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2
XA4 DA GA VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2
XB1 DB GB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2
XB2 DB GB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2
XB3 DB GB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2
XB4 DB GB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2
.ends
