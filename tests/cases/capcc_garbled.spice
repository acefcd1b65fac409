* Extracted array with a garbled capacitor
.subckt array vi1 a VSS
X0 vi1 a sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 vi1 a 1.5x
.ends
