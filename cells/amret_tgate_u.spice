* Transmission gate with dummies on both sides and unit fingers

.subckt amret_tgate_u A B CK CKB VDD VSS
* switch, each device as two fingers of its dummy's width
XMN1 A CK B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 B CK A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 A CKB B VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMP2 B CKB A VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* half-size dummies on side A
XDNA A CKB A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDPA A CK A VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* half-size dummies on side B
XDNB B CKB B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDPB B CK B VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
