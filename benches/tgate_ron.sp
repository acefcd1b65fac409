* Gate on-resistance across the input range

.csparam supply = {vdd}

Vdd vdd 0 {vdd}

* Closed gate with 1 mV across it
Vlevel a 0 0
Vstep b a 1m
xgate a b vdd 0 vdd 0 amret_tgate_s

.control
* Sweep the level in steps of VDD/64
let step = supply / 64
dc vlevel 0 $&supply $&step
let ron = -1e-3 / i(vstep)

* Print every eighth of VDD and the largest, in ohms
foreach eighth 0 1 2 3 4 5 6 7 8
  let value = ron[8 * $eighth]
  echo "at_{$eighth}_8 = $&value"
end
let largest = vecmax(ron)
echo "max = $&largest"
.endc

.end
