* Extracted array without parasitic capacitors
.subckt array vi1 a VSS
X0 vi1 a sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends
