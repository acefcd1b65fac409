* Input network on the real stages, unit fingers
* Written by benches/network_decks.py, which you edit instead

* The planned network of the phase-order bench with more of its gates
* drawn as unit fingers. amret_tgate_u carries dummies on both sides, and
* a dummy on a side that is reset by a low-impedance node does no harm.

Vsupply vdd 0 {vdd}
Vlow low 0 {vdd/2-0.3}
Vhigh high 0 {vdd/2+0.3}
xphases phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b phases

* S1 and S2 as amret_tgate_u
xcaps_inputs_low vi1_inputs_low vref_inputs_low h_inputs_low vi2_inputs_low a_inputs_low c_inputs_low t_inputs_low vu1_inputs_low out_inputs_low 0 amret_capcc_opamp
xcore_inputs_low vi1_inputs_low vu1_inputs_low vref_inputs_low vi2_inputs_low out_inputs_low ibias_inputs_low vdd 0 amret_gain_core
xstart_inputs_low vi1_inputs_low vu1_inputs_low vi2_inputs_low out_inputs_low ibias_inputs_low vdd 0 start
xs1_inputs_low a_inputs_low low phi1s phi1sb vdd 0 amret_tgate_u
xs2_inputs_low c_inputs_low low phi1s phi1sb vdd 0 amret_tgate_u
xs3_inputs_low a_inputs_low c_inputs_low phi2 phi2b vdd 0 amret_tgate_u
xs4_inputs_low t_inputs_low vu1_inputs_low phi2e phi2eb vdd 0 amret_tgate_a
xs5_inputs_low t_inputs_low vi2_inputs_low phi1e phi1eb vdd 0 amret_tgate_s
xs6_inputs_low vi1_inputs_low h_inputs_low phi1 phi1b vdd 0 amret_tgate_a
xs7_inputs_low h_inputs_low vref_inputs_low phi2 phi2b vdd 0 amret_tgate_n
xcaps_inputs_high vi1_inputs_high vref_inputs_high h_inputs_high vi2_inputs_high a_inputs_high c_inputs_high t_inputs_high vu1_inputs_high out_inputs_high 0 amret_capcc_opamp
xcore_inputs_high vi1_inputs_high vu1_inputs_high vref_inputs_high vi2_inputs_high out_inputs_high ibias_inputs_high vdd 0 amret_gain_core
xstart_inputs_high vi1_inputs_high vu1_inputs_high vi2_inputs_high out_inputs_high ibias_inputs_high vdd 0 start
xs1_inputs_high a_inputs_high high phi1s phi1sb vdd 0 amret_tgate_u
xs2_inputs_high c_inputs_high high phi1s phi1sb vdd 0 amret_tgate_u
xs3_inputs_high a_inputs_high c_inputs_high phi2 phi2b vdd 0 amret_tgate_u
xs4_inputs_high t_inputs_high vu1_inputs_high phi2e phi2eb vdd 0 amret_tgate_a
xs5_inputs_high t_inputs_high vi2_inputs_high phi1e phi1eb vdd 0 amret_tgate_s
xs6_inputs_high vi1_inputs_high h_inputs_high phi1 phi1b vdd 0 amret_tgate_a
xs7_inputs_high h_inputs_high vref_inputs_high phi2 phi2b vdd 0 amret_tgate_n

* S1 to S6 as amret_tgate_u
xcaps_units_low vi1_units_low vref_units_low h_units_low vi2_units_low a_units_low c_units_low t_units_low vu1_units_low out_units_low 0 amret_capcc_opamp
xcore_units_low vi1_units_low vu1_units_low vref_units_low vi2_units_low out_units_low ibias_units_low vdd 0 amret_gain_core
xstart_units_low vi1_units_low vu1_units_low vi2_units_low out_units_low ibias_units_low vdd 0 start
xs1_units_low a_units_low low phi1s phi1sb vdd 0 amret_tgate_u
xs2_units_low c_units_low low phi1s phi1sb vdd 0 amret_tgate_u
xs3_units_low a_units_low c_units_low phi2 phi2b vdd 0 amret_tgate_u
xs4_units_low t_units_low vu1_units_low phi2e phi2eb vdd 0 amret_tgate_u
xs5_units_low t_units_low vi2_units_low phi1e phi1eb vdd 0 amret_tgate_u
xs6_units_low vi1_units_low h_units_low phi1 phi1b vdd 0 amret_tgate_u
xs7_units_low h_units_low vref_units_low phi2 phi2b vdd 0 amret_tgate_n
xcaps_units_high vi1_units_high vref_units_high h_units_high vi2_units_high a_units_high c_units_high t_units_high vu1_units_high out_units_high 0 amret_capcc_opamp
xcore_units_high vi1_units_high vu1_units_high vref_units_high vi2_units_high out_units_high ibias_units_high vdd 0 amret_gain_core
xstart_units_high vi1_units_high vu1_units_high vi2_units_high out_units_high ibias_units_high vdd 0 start
xs1_units_high a_units_high high phi1s phi1sb vdd 0 amret_tgate_u
xs2_units_high c_units_high high phi1s phi1sb vdd 0 amret_tgate_u
xs3_units_high a_units_high c_units_high phi2 phi2b vdd 0 amret_tgate_u
xs4_units_high t_units_high vu1_units_high phi2e phi2eb vdd 0 amret_tgate_u
xs5_units_high t_units_high vi2_units_high phi1e phi1eb vdd 0 amret_tgate_u
xs6_units_high vi1_units_high h_units_high phi1 phi1b vdd 0 amret_tgate_u
xs7_units_high h_units_high vref_units_high phi2 phi2b vdd 0 amret_tgate_n

* Tighten reltol, because 1e-5 moves the change between levels by 0.004 fC.
.options reltol=1e-6

.control
echo "network_levers: 15 periods, two sets of unit-finger gates at two levels"
tran 5n 7.2u
linearize v(out_inputs_low) v(out_inputs_high) v(out_units_low) v(out_units_high)

* Read OUT 10 ns before phi1s falls, in periods 4, 9 and 14
*
* OUT moves by q/Cf each period for a charge q at vi1, and Cf equals Cs,
* so the drift per period is the buffer's error V(OUT) - V(INP), and the
* charge is given at the nominal Cs of 1.24 pF.
let first = 422
let middle = 922
let last = 1422
foreach case inputs units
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
