Sizing test deck with an unknown subcircuit
.include header.spice
Vsource top 0 1
Xload top 0 amret_nokit
.control
op
echo "twice_v = 2"
quit
.endc
.end
