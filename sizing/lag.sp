* Lag difference of the V1 and V2 sampling paths

.include header.spice

Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}

* Phases with 1 ns edges, starting in the middle of phi1
Vphi1s phi1s 0 pulse({vdd} 0 120n 1n 1n 261n 500n)
Vphi1sb phi1sb 0 pulse(0 {vdd} 120n 1n 1n 261n 500n)
Vphi1e phi1e 0 pulse({vdd} 0 122.5n 1n 1n 258.5n 500n)
Vphi1eb phi1eb 0 pulse(0 {vdd} 122.5n 1n 1n 258.5n 500n)
Vphi1 phi1 0 pulse({vdd} 0 125n 1n 1n 256n 500n)
Vphi1b phi1b 0 pulse(0 {vdd} 125n 1n 1n 256n 500n)
Vphi2e phi2e 0 pulse(0 {vdd} 128n 1n 1n 245n 500n)
Vphi2eb phi2eb 0 pulse({vdd} 0 128n 1n 1n 245n 500n)
Vphi2 phi2 0 pulse(0 {vdd} 128n 1n 1n 250n 500n)
Vphi2b phi2b 0 pulse({vdd} 0 128n 1n 1n 250n 500n)
Vstart start 0 pwl(0 {vdd} 100n {vdd} 101n 0)

* Common mode of 100 mV at {frequency}, rising through zero in the middle of
* the last two periods
Vcm cm 0 sin(0 0.1 {frequency} 0 0 {-360 * frequency * (periods - 1) * 500n})

* Carry the length and the settling bar (ns) into .control, which cannot
* read a parameter
Vperiods periods_node 0 {periods}
Rperiods periods_node 0 1k
Vsettle settle_node 0 {settle}
Rsettle settle_node 0 1k
Vfrequency frequency_node 0 {frequency}
Rfrequency frequency_node 0 1k

* Op-amp of figure 2.19 as a buffer, ideal capacitors
* The header includes the switch set, charge-free or the drawn gates. Each
* copy has its own bias chain, as the op-amp will. Both stages are closed
* on themselves until 100 ns, which sets vi1 and vi2 without an initial
* condition.
.subckt buffer inp inn out vdd start phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b
Ibias vdd ibias 2u
xcore vi1 vu1 vref vi2 out ibias vdd 0 amret_gain_core
C1 vi1 a {c1}
C2 plate c {c2}
Rc2 vref plate {rc2}
Ct vi1 t {ct}
Ch h vu1 {ch}
Cf vi2 out {cf}
Cload out 0 {cload}
xswitches inp inn a c t h vi1 vi2 vu1 vref vdd phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b switch_set
Sreset1 vi1 vu1 start 0 charge_free
Sreset2 vi2 out start 0 charge_free
.ends
.model charge_free sw vt={vdd/2} vh=0 ron=1k roff=1e15

* Add the common mode in one copy and take it away in the other
Eplus inp_plus mid cm 0 1
Eplus_n inn_plus out_plus cm 0 1
xplus inp_plus inn_plus out_plus vdd start phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b buffer
Eminus inp_minus mid cm 0 -1
Eminus_n inn_minus out_minus cm 0 -1
xminus inp_minus inn_minus out_minus vdd start phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b buffer

.options klu reltol=1e-5

.control
set noaskquit
set num_threads=1
echo "lag: two buffers, read in the last two periods"
op
let periods = v(periods_node)
set periods = "$&periods"
let settle = v(settle_node)
set settle = "$&settle"
let frequency = v(frequency_node)
set frequency = "$&frequency"
let stop = periods * 500n
set stop = "$&stop"
tran 0.5n $stop 0 2n

* Stop without figures if the run aborted early
let last = time[length(time) - 1]
if last < $stop * 0.9999
  echo "lag: the run stopped at $&last s"
  quit
end

* Average the difference of the outputs over each of the last two periods
* Read the means from a 0.5 ns grid, because meas keeps only seven digits of
* each output, which rounds the lag to 0.08 ns.
linearize v(out_plus) v(out_minus)
let difference = v(out_plus) - v(out_minus)
let points = $periods * 1000
let first = mean(difference[points - 2000, points - 1001])
let second = mean(difference[points - 1000, points - 1])

* Turn each difference into a lag, over 2 A omega cos(omega (t - tc))
let omega = 2 * pi * $frequency
let rate = 2 * 0.1 * omega * cos(omega * 0.25e-6)
let lag_first = first / rate
let lag_second = second / rate
let dt_ns = (lag_first + lag_second) / 2 * 1e9
let cmrr_rate_db = 20 * log10(1 / (2 * pi * 1e3 * abs(dt_ns) * 1e-9))
let drift_ns = abs(lag_first - lag_second) * 1e9
echo "lag: the last two periods read $&lag_first and $&lag_second s"

* Print nothing unless both periods agree, so a buffer still settling fails
if drift_ns < $settle
  echo "dt_ns = $&dt_ns"
  echo "cmrr_rate_db = $&cmrr_rate_db"
else
  echo "lag: the last two periods differ, the buffer has not settled"
end
quit
.endc

.end
