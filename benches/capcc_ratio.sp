* Capacitor array ratios by AC current

* Hold every net at mid-supply, then drive one bottom plate at a time and read the current into the top plate of its capacitor, which is held too, so that only the capacitance between the two nets carries it.
* A resistor to ground at every node, because the extracted substrate node has only capacitors on it.
.options rshunt=1e15

Vvi1 vi1 0 dc {vdd / 2} ac 0
Vvref vref 0 dc {vdd / 2} ac 0
Vh h 0 dc {vdd / 2} ac 0
Vvi2 vi2 0 dc {vdd / 2} ac 0
Va a 0 dc {vdd / 2} ac 0
Vc c 0 dc {vdd / 2} ac 0
Vt t 0 dc {vdd / 2} ac 0
Vvu1 vu1 0 dc {vdd / 2} ac 0
Vout out 0 dc {vdd / 2} ac 0
xarray vi1 vref h vi2 a c t vu1 out 0 amret_capcc_opamp

.control
* C1 from a into vi1
alter va acmag=1
ac lin 1 1e6 1e6
let farads = abs(imag(i(vvi1))) / (2 * pi * 1e6)
let femto = farads * 1e15
set c1 = "$&femto"
alter va acmag=0

* C2 from c into vref
alter vc acmag=1
ac lin 1 1e6 1e6
let farads = abs(imag(i(vvref))) / (2 * pi * 1e6)
let femto = farads * 1e15
set c2 = "$&femto"
alter vc acmag=0

* Cf from OUT into vi2
alter vout acmag=1
ac lin 1 1e6 1e6
let farads = abs(imag(i(vvi2))) / (2 * pi * 1e6)
let femto = farads * 1e15
set cf = "$&femto"

* Print the values and the ratios
let first = $c1 / $cf
let second = $c2 / $cf
echo "c1_ff = $c1"
echo "c2_ff = $c2"
echo "cf_ff = $cf"
echo "c1_cf = $&first"
echo "c2_cf = $&second"
.endc

.end
