* Input network on the real stages, S5 and S6 apart
* Written by benches/network_decks.py, which you edit instead

* The network of the phase-order bench with S4 on phi2e and the openings
* of S5 and S6 moved apart, with either S3 cell.

Vsupply vdd 0 {vdd}
Vlow low 0 {vdd/2-0.3}
Vhigh high 0 {vdd/2+0.3}
xphases phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b phases

* S3 as amret_tgate_s, S5 on phi1e, S6 on phi1
xcaps_es5e_low vi1_es5e_low vref_es5e_low h_es5e_low vi2_es5e_low a_es5e_low c_es5e_low t_es5e_low vu1_es5e_low out_es5e_low 0 amret_capcc_opamp
xcore_es5e_low vi1_es5e_low vu1_es5e_low vref_es5e_low vi2_es5e_low out_es5e_low ibias_es5e_low vdd 0 amret_gain_core
xstart_es5e_low vi1_es5e_low vu1_es5e_low vi2_es5e_low out_es5e_low ibias_es5e_low vdd 0 start
xs1_es5e_low a_es5e_low low phi1s phi1sb vdd 0 amret_tgate_a
xs2_es5e_low c_es5e_low low phi1s phi1sb vdd 0 amret_tgate_a
xs3_es5e_low a_es5e_low c_es5e_low phi2 phi2b vdd 0 amret_tgate_s
xs4_es5e_low t_es5e_low vu1_es5e_low phi2e phi2eb vdd 0 amret_tgate_a
xs5_es5e_low t_es5e_low vi2_es5e_low phi1e phi1eb vdd 0 amret_tgate_s
xs6_es5e_low vi1_es5e_low h_es5e_low phi1 phi1b vdd 0 amret_tgate_a
xs7_es5e_low h_es5e_low vref_es5e_low phi2 phi2b vdd 0 amret_tgate_n
xcaps_es5e_high vi1_es5e_high vref_es5e_high h_es5e_high vi2_es5e_high a_es5e_high c_es5e_high t_es5e_high vu1_es5e_high out_es5e_high 0 amret_capcc_opamp
xcore_es5e_high vi1_es5e_high vu1_es5e_high vref_es5e_high vi2_es5e_high out_es5e_high ibias_es5e_high vdd 0 amret_gain_core
xstart_es5e_high vi1_es5e_high vu1_es5e_high vi2_es5e_high out_es5e_high ibias_es5e_high vdd 0 start
xs1_es5e_high a_es5e_high high phi1s phi1sb vdd 0 amret_tgate_a
xs2_es5e_high c_es5e_high high phi1s phi1sb vdd 0 amret_tgate_a
xs3_es5e_high a_es5e_high c_es5e_high phi2 phi2b vdd 0 amret_tgate_s
xs4_es5e_high t_es5e_high vu1_es5e_high phi2e phi2eb vdd 0 amret_tgate_a
xs5_es5e_high t_es5e_high vi2_es5e_high phi1e phi1eb vdd 0 amret_tgate_s
xs6_es5e_high vi1_es5e_high h_es5e_high phi1 phi1b vdd 0 amret_tgate_a
xs7_es5e_high h_es5e_high vref_es5e_high phi2 phi2b vdd 0 amret_tgate_n

* S3 as amret_tgate_s, S6 on phi1e, S5 on phi1
xcaps_es6e_low vi1_es6e_low vref_es6e_low h_es6e_low vi2_es6e_low a_es6e_low c_es6e_low t_es6e_low vu1_es6e_low out_es6e_low 0 amret_capcc_opamp
xcore_es6e_low vi1_es6e_low vu1_es6e_low vref_es6e_low vi2_es6e_low out_es6e_low ibias_es6e_low vdd 0 amret_gain_core
xstart_es6e_low vi1_es6e_low vu1_es6e_low vi2_es6e_low out_es6e_low ibias_es6e_low vdd 0 start
xs1_es6e_low a_es6e_low low phi1s phi1sb vdd 0 amret_tgate_a
xs2_es6e_low c_es6e_low low phi1s phi1sb vdd 0 amret_tgate_a
xs3_es6e_low a_es6e_low c_es6e_low phi2 phi2b vdd 0 amret_tgate_s
xs4_es6e_low t_es6e_low vu1_es6e_low phi2e phi2eb vdd 0 amret_tgate_a
xs5_es6e_low t_es6e_low vi2_es6e_low phi1 phi1b vdd 0 amret_tgate_s
xs6_es6e_low vi1_es6e_low h_es6e_low phi1e phi1eb vdd 0 amret_tgate_a
xs7_es6e_low h_es6e_low vref_es6e_low phi2 phi2b vdd 0 amret_tgate_n
xcaps_es6e_high vi1_es6e_high vref_es6e_high h_es6e_high vi2_es6e_high a_es6e_high c_es6e_high t_es6e_high vu1_es6e_high out_es6e_high 0 amret_capcc_opamp
xcore_es6e_high vi1_es6e_high vu1_es6e_high vref_es6e_high vi2_es6e_high out_es6e_high ibias_es6e_high vdd 0 amret_gain_core
xstart_es6e_high vi1_es6e_high vu1_es6e_high vi2_es6e_high out_es6e_high ibias_es6e_high vdd 0 start
xs1_es6e_high a_es6e_high high phi1s phi1sb vdd 0 amret_tgate_a
xs2_es6e_high c_es6e_high high phi1s phi1sb vdd 0 amret_tgate_a
xs3_es6e_high a_es6e_high c_es6e_high phi2 phi2b vdd 0 amret_tgate_s
xs4_es6e_high t_es6e_high vu1_es6e_high phi2e phi2eb vdd 0 amret_tgate_a
xs5_es6e_high t_es6e_high vi2_es6e_high phi1 phi1b vdd 0 amret_tgate_s
xs6_es6e_high vi1_es6e_high h_es6e_high phi1e phi1eb vdd 0 amret_tgate_a
xs7_es6e_high h_es6e_high vref_es6e_high phi2 phi2b vdd 0 amret_tgate_n

* S3 as amret_tgate_u, S6 on phi1e, S5 on phi1
xcaps_us6e_low vi1_us6e_low vref_us6e_low h_us6e_low vi2_us6e_low a_us6e_low c_us6e_low t_us6e_low vu1_us6e_low out_us6e_low 0 amret_capcc_opamp
xcore_us6e_low vi1_us6e_low vu1_us6e_low vref_us6e_low vi2_us6e_low out_us6e_low ibias_us6e_low vdd 0 amret_gain_core
xstart_us6e_low vi1_us6e_low vu1_us6e_low vi2_us6e_low out_us6e_low ibias_us6e_low vdd 0 start
xs1_us6e_low a_us6e_low low phi1s phi1sb vdd 0 amret_tgate_a
xs2_us6e_low c_us6e_low low phi1s phi1sb vdd 0 amret_tgate_a
xs3_us6e_low a_us6e_low c_us6e_low phi2 phi2b vdd 0 amret_tgate_u
xs4_us6e_low t_us6e_low vu1_us6e_low phi2e phi2eb vdd 0 amret_tgate_a
xs5_us6e_low t_us6e_low vi2_us6e_low phi1 phi1b vdd 0 amret_tgate_s
xs6_us6e_low vi1_us6e_low h_us6e_low phi1e phi1eb vdd 0 amret_tgate_a
xs7_us6e_low h_us6e_low vref_us6e_low phi2 phi2b vdd 0 amret_tgate_n
xcaps_us6e_high vi1_us6e_high vref_us6e_high h_us6e_high vi2_us6e_high a_us6e_high c_us6e_high t_us6e_high vu1_us6e_high out_us6e_high 0 amret_capcc_opamp
xcore_us6e_high vi1_us6e_high vu1_us6e_high vref_us6e_high vi2_us6e_high out_us6e_high ibias_us6e_high vdd 0 amret_gain_core
xstart_us6e_high vi1_us6e_high vu1_us6e_high vi2_us6e_high out_us6e_high ibias_us6e_high vdd 0 start
xs1_us6e_high a_us6e_high high phi1s phi1sb vdd 0 amret_tgate_a
xs2_us6e_high c_us6e_high high phi1s phi1sb vdd 0 amret_tgate_a
xs3_us6e_high a_us6e_high c_us6e_high phi2 phi2b vdd 0 amret_tgate_u
xs4_us6e_high t_us6e_high vu1_us6e_high phi2e phi2eb vdd 0 amret_tgate_a
xs5_us6e_high t_us6e_high vi2_us6e_high phi1 phi1b vdd 0 amret_tgate_s
xs6_us6e_high vi1_us6e_high h_us6e_high phi1e phi1eb vdd 0 amret_tgate_a
xs7_us6e_high h_us6e_high vref_us6e_high phi2 phi2b vdd 0 amret_tgate_n

* Tighten reltol, because 1e-5 moves the change between levels by 0.004 fC.
.options reltol=1e-6

.control
echo "network_phases: 15 periods, three orders of S5 and S6 at two levels"
tran 5n 7.2u
linearize v(out_es5e_low) v(out_es5e_high) v(out_es6e_low) v(out_es6e_high) v(out_us6e_low) v(out_us6e_high)

* Read OUT 10 ns before phi1s falls, in periods 4, 9 and 14
*
* OUT moves by q/Cf each period for a charge q at vi1, and Cf equals Cs,
* so the drift per period is the buffer's error V(OUT) - V(INP), and the
* charge is given at the nominal Cs of 1.24 pF.
let first = 422
let middle = 922
let last = 1422
foreach case es5e es6e us6e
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
