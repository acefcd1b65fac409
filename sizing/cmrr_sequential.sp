* CMRR of sequential sampling, behavioural CDS integrator
.include header.spice

* phases, V2 sampled exactly half a period after V1
Vphi1s phi1s 0 pulse({vdd} 0 120n 1n 1n 255n 500n)
Vphi1 phi1 0 pulse({vdd} 0 122.5n 1n 1n 252.5n 500n)
Vphi2s phi2s 0 pulse(0 {vdd} 126n 1n 1n 243n 500n)
Vphi2 phi2 0 pulse(0 {vdd} 126n 1n 1n 245.5n 500n)
Vstart start 0 pwl(0 {vdd} 100n {vdd} 101n 0)

* common mode of 100 mV on both inputs, INN tied to OUT
Vcm cm 0 sin(0 0.1 {freq})
Vinp inp cm {vdd/2}
Einn inn cm out 0 1
Vfreq freq 0 {freq}

* one sampling capacitor, V1 in phi1 and V2 in phi2
S1 inn a phi1s 0 ideal
S2 inp a phi2s 0 ideal
Csample a vi1 1.24p

* first stage, held by Ch in phi1
Ctransfer vi1 x 1.24p
Sloop x vu1 phi2 0 ideal
Shand x vi2 phi1 0 ideal
Chold h vu1 1.24p
Shold h vi1 phi1 0 ideal
Sref h mid phi2 0 ideal
Vmid mid 0 {vdd/2}
E1 vu1 mid mid vi1 1e4

* Miller integrator with Cs/Cf = 1
Cf vi2 out 1.24p
E2 out mid mid vi2 1e4

* reset both stages before the first sample
Sreset1 vi1 vu1 start 0 ideal
Sreset2 vi2 out start 0 ideal

.model ideal sw vt={vdd/2} vh=0 ron=1k roff=1e15

* The network is linear, and cmrr_db moves by under 1e-6 dB from
* reltol 1e-3 to 1e-6. Four periods settle the buffer, and one whole
* signal period follows.
.options reltol=1e-3
.tran 1n {2u + 1/freq}
.control
set numdgt=9
run
let stop = 2u + 1/v(freq)[0]
set reached = 0
if time[length(time) - 1] > stop - 1n
  set reached = 1
end
linearize v(out) v(freq)
let f = v(freq)[0]

* sample OUT 250 ns into every period of the last signal period
let n = floor(1/(f*500n) + 1e-6)
let k = 0
let s0 = 0
let ss = 0
let sc = 0
let cc = 0
let sn = 0
let cn = 0
let ys = 0
let yc = 0
let y0 = 0
while k < n
  let w = 2*pi*f*(2u + k*500n + 250n)
  let y = v(out)[2000 + k*500 + 250]
  let s = sin(w)
  let c = cos(w)
  let s0 = s0 + 1
  let ss = ss + s*s
  let sc = sc + s*c
  let cc = cc + c*c
  let sn = sn + s
  let cn = cn + c
  let ys = ys + y*s
  let yc = yc + y*c
  let y0 = y0 + y
  let k = k + 1
end

* fit sine, cosine and offset by least squares, if the run reached its end
if $reached & (n >= 3)
  let det = ss*(cc*s0 - cn*cn) - sc*(sc*s0 - cn*sn) + sn*(sc*cn - cc*sn)
  let da = ys*(cc*s0 - cn*cn) - sc*(yc*s0 - cn*y0) + sn*(yc*cn - cc*y0)
  let db = ss*(yc*s0 - cn*y0) - ys*(sc*s0 - cn*sn) + sn*(sc*y0 - yc*sn)
  let amplitude = sqrt(da*da + db*db)/abs(det)
  let cmrr_db = 20*log10(0.1/amplitude)
  print amplitude
  print cmrr_db
end
quit
.endc
.end
