* Non-overlapping clock generator

* The kit's tap cells carry no devices and are left out here.  Each delay
* is one clkinv_1 driving a MOS capacitor, drawn as two-finger units of
* 4 um / 5 um nfets whose source and drain sit on VSS.
.subckt amret_clockgen CLK phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b VDD VSS
* latch: n1b low in phi1 once phi2 has ended, n2 high in phi2 once phi1 has ended
Xl1 y2t CLK VSS VSS VDD VDD n1b sky130_fd_sc_hd__nand2b_2
Xl2 CLK x2t VSS VSS VDD VDD n2 sky130_fd_sc_hd__nor2b_2
* delay stages
Xd1 n1b VSS VSS VDD VDD x1 sky130_fd_sc_hd__clkinv_1
Xd2 x1 VSS VSS VDD VDD x2 sky130_fd_sc_hd__clkinv_1
Xe1 n2 VSS VSS VDD VDD y1 sky130_fd_sc_hd__clkinv_1
Xe2 y1 VSS VSS VDD VDD y2 sky130_fd_sc_hd__clkinv_1
* taps, sharpened by two stages because one still leaves edges of about 2 ns at ss
Xa1 x1 VSS VSS VDD VDD x1a sky130_fd_sc_hd__clkinv_1
Xt1 x1a VSS VSS VDD VDD x1t sky130_fd_sc_hd__clkinv_2
Xa2 x2 VSS VSS VDD VDD x2a sky130_fd_sc_hd__clkinv_1
Xt2 x2a VSS VSS VDD VDD x2t sky130_fd_sc_hd__clkinv_4
Xs2 x2t VSS VSS VDD VDD x2s sky130_fd_sc_hd__inv_4
Xa3 y2 VSS VSS VDD VDD y2a sky130_fd_sc_hd__clkinv_1
Xt3 y2a VSS VSS VDD VDD y2t sky130_fd_sc_hd__clkinv_4
Xs3 y2t VSS VSS VDD VDD y2s sky130_fd_sc_hd__inv_4
* gated phases, which rise with phi1 or phi2 and fall on their own tap
Xg1 n1b x2t VSS VSS VDD VDD g1b sky130_fd_sc_hd__or2_1
Xh1 g1b VSS VSS VDD VDD g1 sky130_fd_sc_hd__inv_4
Xg2 x2t x1t VSS VSS VDD VDD g2b sky130_fd_sc_hd__nand2b_1
Xh2 g2b VSS VSS VDD VDD g2 sky130_fd_sc_hd__inv_4
Xg3 n2 y2t VSS VSS VDD VDD g3b sky130_fd_sc_hd__nand2_1
Xh3 g3b VSS VSS VDD VDD g3 sky130_fd_sc_hd__inv_4
* output buffers
*
* Each phase and its complement are clkbuf cells fed from two nodes one
* inv_2 apart, and that inv_2 drives nothing else, so the pair stays
* within one light stage of each other.  The buffer behind that inv_2
* is a clkbuf_2, which wins back most of its delay.
Xo1 g1 VSS VSS VDD VDD phi1s sky130_fd_sc_hd__clkbuf_2
Xo2 g1b VSS VSS VDD VDD phi1sb sky130_fd_sc_hd__clkbuf_2
Xo3 g2 VSS VSS VDD VDD phi1e sky130_fd_sc_hd__clkbuf_2
Xo4 g2b VSS VSS VDD VDD phi1eb sky130_fd_sc_hd__clkbuf_2
Xo5 x2s VSS VSS VDD VDD phi1 sky130_fd_sc_hd__clkbuf_2
Xo6 x2t VSS VSS VDD VDD phi1b sky130_fd_sc_hd__clkbuf_2
Xo7 g3 VSS VSS VDD VDD phi2e sky130_fd_sc_hd__clkbuf_2
Xo8 g3b VSS VSS VDD VDD phi2eb sky130_fd_sc_hd__clkbuf_2
Xo9 y2t VSS VSS VDD VDD phi2 sky130_fd_sc_hd__clkbuf_2
Xo10 y2s VSS VSS VDD VDD phi2b sky130_fd_sc_hd__clkbuf_2
* delay capacitors, two fingers for each unit: x1 2, x2 3, y1 2, y2 3 units
XC1 VSS x1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=5
XC2 VSS x1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=5
XC3 VSS x1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=5
XC4 VSS x1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=5
XC5 VSS x2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=5
XC6 VSS x2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=5
XC7 VSS x2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=5
XC8 VSS x2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=5
XC9 VSS x2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=5
XC10 VSS x2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=5
XC11 VSS y1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=5
XC12 VSS y1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=5
XC13 VSS y1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=5
XC14 VSS y1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=5
XC15 VSS y2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=5
XC16 VSS y2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=5
XC17 VSS y2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=5
XC18 VSS y2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=5
XC19 VSS y2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=5
XC20 VSS y2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=5
.ends
