Sizing test deck that prints no figure
.include header.spice
Vsource top 0 1
Rload top 0 1k
.control
op
quit
.endc
.end
