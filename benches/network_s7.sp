* Input network on the real stages, dummies on S7
* Written by benches/network_decks.py, which you edit instead

* The network of the phase-order bench with dummies on the h side of S7.
* h floats from the opening of S7 until S6 joins it to vi1, so the charge
* that S7 leaves there reaches vi1.

Vsupply vdd 0 {vdd}
Vlow low 0 {vdd/2-0.3}
Vhigh high 0 {vdd/2+0.3}
xphases phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b phases

* S4 on phi2e, S3 as amret_tgate_s, S7 as amret_tgate_a
xcaps_e7_low vi1_e7_low vref_e7_low h_e7_low vi2_e7_low a_e7_low c_e7_low t_e7_low vu1_e7_low out_e7_low 0 amret_capcc_opamp
xcore_e7_low vi1_e7_low vu1_e7_low vref_e7_low vi2_e7_low out_e7_low ibias_e7_low vdd 0 amret_gain_core
xstart_e7_low vi1_e7_low vu1_e7_low vi2_e7_low out_e7_low ibias_e7_low vdd 0 start
xs1_e7_low a_e7_low low phi1s phi1sb vdd 0 amret_tgate_a
xs2_e7_low c_e7_low low phi1s phi1sb vdd 0 amret_tgate_a
xs3_e7_low a_e7_low c_e7_low phi2 phi2b vdd 0 amret_tgate_s
xs4_e7_low t_e7_low vu1_e7_low phi2e phi2eb vdd 0 amret_tgate_a
xs5_e7_low t_e7_low vi2_e7_low phi1 phi1b vdd 0 amret_tgate_s
xs6_e7_low vi1_e7_low h_e7_low phi1 phi1b vdd 0 amret_tgate_a
xs7_e7_low h_e7_low vref_e7_low phi2 phi2b vdd 0 amret_tgate_a
xcaps_e7_high vi1_e7_high vref_e7_high h_e7_high vi2_e7_high a_e7_high c_e7_high t_e7_high vu1_e7_high out_e7_high 0 amret_capcc_opamp
xcore_e7_high vi1_e7_high vu1_e7_high vref_e7_high vi2_e7_high out_e7_high ibias_e7_high vdd 0 amret_gain_core
xstart_e7_high vi1_e7_high vu1_e7_high vi2_e7_high out_e7_high ibias_e7_high vdd 0 start
xs1_e7_high a_e7_high high phi1s phi1sb vdd 0 amret_tgate_a
xs2_e7_high c_e7_high high phi1s phi1sb vdd 0 amret_tgate_a
xs3_e7_high a_e7_high c_e7_high phi2 phi2b vdd 0 amret_tgate_s
xs4_e7_high t_e7_high vu1_e7_high phi2e phi2eb vdd 0 amret_tgate_a
xs5_e7_high t_e7_high vi2_e7_high phi1 phi1b vdd 0 amret_tgate_s
xs6_e7_high vi1_e7_high h_e7_high phi1 phi1b vdd 0 amret_tgate_a
xs7_e7_high h_e7_high vref_e7_high phi2 phi2b vdd 0 amret_tgate_a

* S4 on phi2e, S3 as amret_tgate_u, S7 as amret_tgate_a
xcaps_u7_low vi1_u7_low vref_u7_low h_u7_low vi2_u7_low a_u7_low c_u7_low t_u7_low vu1_u7_low out_u7_low 0 amret_capcc_opamp
xcore_u7_low vi1_u7_low vu1_u7_low vref_u7_low vi2_u7_low out_u7_low ibias_u7_low vdd 0 amret_gain_core
xstart_u7_low vi1_u7_low vu1_u7_low vi2_u7_low out_u7_low ibias_u7_low vdd 0 start
xs1_u7_low a_u7_low low phi1s phi1sb vdd 0 amret_tgate_a
xs2_u7_low c_u7_low low phi1s phi1sb vdd 0 amret_tgate_a
xs3_u7_low a_u7_low c_u7_low phi2 phi2b vdd 0 amret_tgate_u
xs4_u7_low t_u7_low vu1_u7_low phi2e phi2eb vdd 0 amret_tgate_a
xs5_u7_low t_u7_low vi2_u7_low phi1 phi1b vdd 0 amret_tgate_s
xs6_u7_low vi1_u7_low h_u7_low phi1 phi1b vdd 0 amret_tgate_a
xs7_u7_low h_u7_low vref_u7_low phi2 phi2b vdd 0 amret_tgate_a
xcaps_u7_high vi1_u7_high vref_u7_high h_u7_high vi2_u7_high a_u7_high c_u7_high t_u7_high vu1_u7_high out_u7_high 0 amret_capcc_opamp
xcore_u7_high vi1_u7_high vu1_u7_high vref_u7_high vi2_u7_high out_u7_high ibias_u7_high vdd 0 amret_gain_core
xstart_u7_high vi1_u7_high vu1_u7_high vi2_u7_high out_u7_high ibias_u7_high vdd 0 start
xs1_u7_high a_u7_high high phi1s phi1sb vdd 0 amret_tgate_a
xs2_u7_high c_u7_high high phi1s phi1sb vdd 0 amret_tgate_a
xs3_u7_high a_u7_high c_u7_high phi2 phi2b vdd 0 amret_tgate_u
xs4_u7_high t_u7_high vu1_u7_high phi2e phi2eb vdd 0 amret_tgate_a
xs5_u7_high t_u7_high vi2_u7_high phi1 phi1b vdd 0 amret_tgate_s
xs6_u7_high vi1_u7_high h_u7_high phi1 phi1b vdd 0 amret_tgate_a
xs7_u7_high h_u7_high vref_u7_high phi2 phi2b vdd 0 amret_tgate_a

* S4 on phi2e, S3 as amret_tgate_u, S5 on phi1e, S7 as amret_tgate_a
xcaps_plan7_low vi1_plan7_low vref_plan7_low h_plan7_low vi2_plan7_low a_plan7_low c_plan7_low t_plan7_low vu1_plan7_low out_plan7_low 0 amret_capcc_opamp
xcore_plan7_low vi1_plan7_low vu1_plan7_low vref_plan7_low vi2_plan7_low out_plan7_low ibias_plan7_low vdd 0 amret_gain_core
xstart_plan7_low vi1_plan7_low vu1_plan7_low vi2_plan7_low out_plan7_low ibias_plan7_low vdd 0 start
xs1_plan7_low a_plan7_low low phi1s phi1sb vdd 0 amret_tgate_a
xs2_plan7_low c_plan7_low low phi1s phi1sb vdd 0 amret_tgate_a
xs3_plan7_low a_plan7_low c_plan7_low phi2 phi2b vdd 0 amret_tgate_u
xs4_plan7_low t_plan7_low vu1_plan7_low phi2e phi2eb vdd 0 amret_tgate_a
xs5_plan7_low t_plan7_low vi2_plan7_low phi1e phi1eb vdd 0 amret_tgate_s
xs6_plan7_low vi1_plan7_low h_plan7_low phi1 phi1b vdd 0 amret_tgate_a
xs7_plan7_low h_plan7_low vref_plan7_low phi2 phi2b vdd 0 amret_tgate_a
xcaps_plan7_high vi1_plan7_high vref_plan7_high h_plan7_high vi2_plan7_high a_plan7_high c_plan7_high t_plan7_high vu1_plan7_high out_plan7_high 0 amret_capcc_opamp
xcore_plan7_high vi1_plan7_high vu1_plan7_high vref_plan7_high vi2_plan7_high out_plan7_high ibias_plan7_high vdd 0 amret_gain_core
xstart_plan7_high vi1_plan7_high vu1_plan7_high vi2_plan7_high out_plan7_high ibias_plan7_high vdd 0 start
xs1_plan7_high a_plan7_high high phi1s phi1sb vdd 0 amret_tgate_a
xs2_plan7_high c_plan7_high high phi1s phi1sb vdd 0 amret_tgate_a
xs3_plan7_high a_plan7_high c_plan7_high phi2 phi2b vdd 0 amret_tgate_u
xs4_plan7_high t_plan7_high vu1_plan7_high phi2e phi2eb vdd 0 amret_tgate_a
xs5_plan7_high t_plan7_high vi2_plan7_high phi1e phi1eb vdd 0 amret_tgate_s
xs6_plan7_high vi1_plan7_high h_plan7_high phi1 phi1b vdd 0 amret_tgate_a
xs7_plan7_high h_plan7_high vref_plan7_high phi2 phi2b vdd 0 amret_tgate_a

* Tighten reltol, because 1e-5 moves the change between levels by 0.004 fC.
.options reltol=1e-6

.control
echo "network_s7: 15 periods, three orders with dummies on S7 at two levels"
tran 5n 7.2u
linearize v(out_e7_low) v(out_e7_high) v(out_u7_low) v(out_u7_high) v(out_plan7_low) v(out_plan7_high)

* Read OUT 10 ns before phi1s falls, in periods 4, 9 and 14
*
* OUT moves by q/Cf each period for a charge q at vi1, and Cf equals Cs,
* so the drift per period is the buffer's error V(OUT) - V(INP), and the
* charge is given at the nominal Cs of 1.24 pF.
let first = 422
let middle = 922
let last = 1422
foreach case e7 u7 plan7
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
