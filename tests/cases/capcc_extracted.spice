* Extracted array of two units
.subckt array vi1 a c VSS
X0 vi1 a sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 vi1 a sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 vi1 c sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 vi1 a 1.5f
C1 a vi1 2e-15
C2 a c 7f
C3 vi1 VSS 4f
.ends
