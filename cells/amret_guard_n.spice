* Pfet inside an n+ well ring

.subckt amret_guard_n D G S VDD
XM1 D G S VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
.ends
