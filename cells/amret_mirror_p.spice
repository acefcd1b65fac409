* PMOS mirror of the stage loads

* The end dummies have gate, source and drain on one rail, so LVS drops
* them and they are left out here.
.subckt amret_mirror_p pbias vu1 vref out VDD
XR1 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XR2 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XA1 vu1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XA2 vu1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XA3 vu1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XA4 vu1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XA5 vu1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XA6 vu1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XA7 vu1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XA8 vu1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XB1 vref pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XB2 vref pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XB3 vref pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XB4 vref pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XB5 vref pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XB6 vref pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XB7 vref pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XB8 vref pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XC1 out pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XC2 out pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XC3 out pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XC4 out pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XC5 out pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XC6 out pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XC7 out pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XC8 out pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XC9 out pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XC10 out pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XC11 out pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
XC12 out pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=3
.ends
