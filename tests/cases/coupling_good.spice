* Coupling case with known values
X0 A CK B VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
C0 CKB B 0.09124f
C1 B CK 0.08837f
C2 A CKB 0.05f
C3 CK A 0.02f
C4 A CK 9.0e-17
C5 A VSS 0.4f
