* Input network on the real stages, readout checks
* Written by benches/network_decks.py, which you edit instead

* Two checks of the phase-order bench's readout. With every switch ideal,
* a known charge of 0.1 fC is driven into vi1 early in each phi2
* (1 nA for 100 ns), and must read 0.1 fC above the same copy without it.
* The planned network with VCVS stages and ideal capacitors is the second
* simulation of the real one.

Vsupply vdd 0 {vdd}
Vlow low 0 {vdd/2-0.3}
Vhigh high 0 {vdd/2+0.3}
xphases phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b phases

* Every switch ideal
xcaps_ideal_low vi1_ideal_low vref_ideal_low h_ideal_low vi2_ideal_low a_ideal_low c_ideal_low t_ideal_low vu1_ideal_low out_ideal_low 0 amret_capcc_opamp
xcore_ideal_low vi1_ideal_low vu1_ideal_low vref_ideal_low vi2_ideal_low out_ideal_low ibias_ideal_low vdd 0 amret_gain_core
xstart_ideal_low vi1_ideal_low vu1_ideal_low vi2_ideal_low out_ideal_low ibias_ideal_low vdd 0 start
xs1_ideal_low a_ideal_low low phi1s phi1sb vdd 0 ideal
xs2_ideal_low c_ideal_low low phi1s phi1sb vdd 0 ideal
xs3_ideal_low a_ideal_low c_ideal_low phi2 phi2b vdd 0 ideal
xs4_ideal_low t_ideal_low vu1_ideal_low phi2e phi2eb vdd 0 ideal
xs5_ideal_low t_ideal_low vi2_ideal_low phi1e phi1eb vdd 0 ideal
xs6_ideal_low vi1_ideal_low h_ideal_low phi1 phi1b vdd 0 ideal
xs7_ideal_low h_ideal_low vref_ideal_low phi2 phi2b vdd 0 ideal
xcaps_ideal_high vi1_ideal_high vref_ideal_high h_ideal_high vi2_ideal_high a_ideal_high c_ideal_high t_ideal_high vu1_ideal_high out_ideal_high 0 amret_capcc_opamp
xcore_ideal_high vi1_ideal_high vu1_ideal_high vref_ideal_high vi2_ideal_high out_ideal_high ibias_ideal_high vdd 0 amret_gain_core
xstart_ideal_high vi1_ideal_high vu1_ideal_high vi2_ideal_high out_ideal_high ibias_ideal_high vdd 0 start
xs1_ideal_high a_ideal_high high phi1s phi1sb vdd 0 ideal
xs2_ideal_high c_ideal_high high phi1s phi1sb vdd 0 ideal
xs3_ideal_high a_ideal_high c_ideal_high phi2 phi2b vdd 0 ideal
xs4_ideal_high t_ideal_high vu1_ideal_high phi2e phi2eb vdd 0 ideal
xs5_ideal_high t_ideal_high vi2_ideal_high phi1e phi1eb vdd 0 ideal
xs6_ideal_high vi1_ideal_high h_ideal_high phi1 phi1b vdd 0 ideal
xs7_ideal_high h_ideal_high vref_ideal_high phi2 phi2b vdd 0 ideal

* Every switch ideal, 0.1 fC into vi1
xcaps_known_low vi1_known_low vref_known_low h_known_low vi2_known_low a_known_low c_known_low t_known_low vu1_known_low out_known_low 0 amret_capcc_opamp
xcore_known_low vi1_known_low vu1_known_low vref_known_low vi2_known_low out_known_low ibias_known_low vdd 0 amret_gain_core
xstart_known_low vi1_known_low vu1_known_low vi2_known_low out_known_low ibias_known_low vdd 0 start
xs1_known_low a_known_low low phi1s phi1sb vdd 0 ideal
xs2_known_low c_known_low low phi1s phi1sb vdd 0 ideal
xs3_known_low a_known_low c_known_low phi2 phi2b vdd 0 ideal
xs4_known_low t_known_low vu1_known_low phi2e phi2eb vdd 0 ideal
xs5_known_low t_known_low vi2_known_low phi1e phi1eb vdd 0 ideal
xs6_known_low vi1_known_low h_known_low phi1 phi1b vdd 0 ideal
xs7_known_low h_known_low vref_known_low phi2 phi2b vdd 0 ideal
Iknown_known_low 0 vi1_known_low pulse(0 1n 140n 1n 1n 99n 500n)
xcaps_known_high vi1_known_high vref_known_high h_known_high vi2_known_high a_known_high c_known_high t_known_high vu1_known_high out_known_high 0 amret_capcc_opamp
xcore_known_high vi1_known_high vu1_known_high vref_known_high vi2_known_high out_known_high ibias_known_high vdd 0 amret_gain_core
xstart_known_high vi1_known_high vu1_known_high vi2_known_high out_known_high ibias_known_high vdd 0 start
xs1_known_high a_known_high high phi1s phi1sb vdd 0 ideal
xs2_known_high c_known_high high phi1s phi1sb vdd 0 ideal
xs3_known_high a_known_high c_known_high phi2 phi2b vdd 0 ideal
xs4_known_high t_known_high vu1_known_high phi2e phi2eb vdd 0 ideal
xs5_known_high t_known_high vi2_known_high phi1e phi1eb vdd 0 ideal
xs6_known_high vi1_known_high h_known_high phi1 phi1b vdd 0 ideal
xs7_known_high h_known_high vref_known_high phi2 phi2b vdd 0 ideal
Iknown_known_high 0 vi1_known_high pulse(0 1n 140n 1n 1n 99n 500n)

* Planned network with VCVS stages
xnet_behavioural_low a_behavioural_low c_behavioural_low t_behavioural_low h_behavioural_low vi1_behavioural_low vi2_behavioural_low vu1_behavioural_low vref_behavioural_low out_behavioural_low vdd 0 network_behavioural
xs1_behavioural_low a_behavioural_low low phi1s phi1sb vdd 0 amret_tgate_a
xs2_behavioural_low c_behavioural_low low phi1s phi1sb vdd 0 amret_tgate_a
xs3_behavioural_low a_behavioural_low c_behavioural_low phi2 phi2b vdd 0 amret_tgate_u
xs4_behavioural_low t_behavioural_low vu1_behavioural_low phi2e phi2eb vdd 0 amret_tgate_a
xs5_behavioural_low t_behavioural_low vi2_behavioural_low phi1e phi1eb vdd 0 amret_tgate_s
xs6_behavioural_low vi1_behavioural_low h_behavioural_low phi1 phi1b vdd 0 amret_tgate_a
xs7_behavioural_low h_behavioural_low vref_behavioural_low phi2 phi2b vdd 0 amret_tgate_n
xnet_behavioural_high a_behavioural_high c_behavioural_high t_behavioural_high h_behavioural_high vi1_behavioural_high vi2_behavioural_high vu1_behavioural_high vref_behavioural_high out_behavioural_high vdd 0 network_behavioural
xs1_behavioural_high a_behavioural_high high phi1s phi1sb vdd 0 amret_tgate_a
xs2_behavioural_high c_behavioural_high high phi1s phi1sb vdd 0 amret_tgate_a
xs3_behavioural_high a_behavioural_high c_behavioural_high phi2 phi2b vdd 0 amret_tgate_u
xs4_behavioural_high t_behavioural_high vu1_behavioural_high phi2e phi2eb vdd 0 amret_tgate_a
xs5_behavioural_high t_behavioural_high vi2_behavioural_high phi1e phi1eb vdd 0 amret_tgate_s
xs6_behavioural_high vi1_behavioural_high h_behavioural_high phi1 phi1b vdd 0 amret_tgate_a
xs7_behavioural_high h_behavioural_high vref_behavioural_high phi2 phi2b vdd 0 amret_tgate_n

* Tighten reltol, because 1e-5 moves the change between levels by 0.004 fC.
.options reltol=1e-6

.control
echo "network_check: 15 periods, ideal switches with and without a known charge, and VCVS stages"
tran 5n 7.2u
linearize v(out_ideal_low) v(out_ideal_high) v(out_known_low) v(out_known_high) v(out_behavioural_low) v(out_behavioural_high)

* Read OUT 10 ns before phi1s falls, in periods 4, 9 and 14
*
* OUT moves by q/Cf each period for a charge q at vi1, and Cf equals Cs,
* so the drift per period is the buffer's error V(OUT) - V(INP), and the
* charge is given at the nominal Cs of 1.24 pF.
let first = 422
let middle = 922
let last = 1422
foreach case ideal known behavioural
  foreach level low high
    let out = v(out_{$case}_$level)
    let drift = (out[last] - out[first]) / 10
    let early = (out[middle] - out[first]) / 5
    let late = (out[last] - out[middle]) / 5
    let charge = 1.24e-12 * drift * 1e15
    let offset = drift * 1e6
    let settling = 1.24e-12 * (late - early) * 1e15
    let charge_$level = charge
    let offset_$level = offset
    echo "charge_{$case}_{$level}_fc = $&charge"
    echo "offset_{$case}_{$level}_uv = $&offset"
    echo "settling_{$case}_{$level}_fc = $&settling"
  end
  let change = charge_high - charge_low
  let change_uv = offset_high - offset_low
  echo "change_{$case}_fc = $&change"
  echo "change_{$case}_uv = $&change_uv"
end
.endc

.end
