* Capacitor array of the op-amp, in a ring of dummies

.subckt amret_capcc_opamp vi1 vref h vi2 a c t vu1 OUT VSS
* C1, top plate first
XC1_1 vi1 a sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC1_2 vi1 a sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC1_3 vi1 a sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC1_4 vi1 a sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC1_5 vi1 a sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC1_6 vi1 a sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC1_7 vi1 a sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC1_8 vi1 a sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC1_9 vi1 a sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC1_10 vi1 a sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC1_11 vi1 a sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC1_12 vi1 a sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* C2
XC2_1 vref c sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2_2 vref c sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2_3 vref c sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2_4 vref c sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2_5 vref c sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2_6 vref c sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2_7 vref c sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2_8 vref c sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2_9 vref c sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2_10 vref c sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2_11 vref c sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2_12 vref c sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Ct
XCt_1 vi1 t sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCt_2 vi1 t sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCt_3 vi1 t sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCt_4 vi1 t sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCt_5 vi1 t sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCt_6 vi1 t sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Ch
XCh_1 h vu1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCh_2 h vu1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCh_3 h vu1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCh_4 h vu1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCh_5 h vu1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCh_6 h vu1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Cf
XCf_1 vi2 OUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCf_2 vi2 OUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCf_3 vi2 OUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCf_4 vi2 OUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCf_5 vi2 OUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCf_6 vi2 OUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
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
XD17 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD18 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD19 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD20 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD21 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD22 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD23 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD24 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD25 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD26 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD27 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD28 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD29 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD30 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
