* Coupling case without capacitors
X0 A CK B VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
