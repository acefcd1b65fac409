* Two matched capacitors of four units, in a ring of dummies

.subckt amret_capcc_pair TA TB BA BB VSS
* CA, top plate first
XCA1 TA BA sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCA2 TA BA sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCA3 TA BA sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCA4 TA BA sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* CB
XCB1 TB BB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB2 TB BB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB3 TB BB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB4 TB BB sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* dummy ring, both plates on VSS
XD1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD3 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD4 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD6 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD7 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD8 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD10 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD11 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD12 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD14 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD15 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD16 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
