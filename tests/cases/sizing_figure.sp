Sizing test deck that prints one figure
.include header.spice
Vsource top 0 {level}
Rload top 0 1k
.control
op
let value = v(top) * 2
echo "twice_v = $&value"
quit
.endc
.end
