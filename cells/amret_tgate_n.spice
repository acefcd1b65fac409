* Transmission gate without dummies

.subckt amret_tgate_n A B CK CKB VDD VSS
XMN A CK B VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP A CKB B VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends
