* Input network on the real stages, one edge, one gate at a time
* Written by benches/network_decks.py, which you edit instead

* The network with S4 on phi2e, S3 as amret_tgate_s and S5 and S6 on
* phi1, with every switch ideal but the named ones.

Vsupply vdd 0 {vdd}
Vlow low 0 {vdd/2-0.3}
Vhigh high 0 {vdd/2+0.3}
xphases phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b phases

* S1 and S2 real
xcaps_s1s2_low vi1_s1s2_low vref_s1s2_low h_s1s2_low vi2_s1s2_low a_s1s2_low c_s1s2_low t_s1s2_low vu1_s1s2_low out_s1s2_low 0 amret_capcc_opamp
xcore_s1s2_low vi1_s1s2_low vu1_s1s2_low vref_s1s2_low vi2_s1s2_low out_s1s2_low ibias_s1s2_low vdd 0 amret_gain_core
xstart_s1s2_low vi1_s1s2_low vu1_s1s2_low vi2_s1s2_low out_s1s2_low ibias_s1s2_low vdd 0 start
xs1_s1s2_low a_s1s2_low low phi1s phi1sb vdd 0 amret_tgate_a
xs2_s1s2_low c_s1s2_low low phi1s phi1sb vdd 0 amret_tgate_a
xs3_s1s2_low a_s1s2_low c_s1s2_low phi2 phi2b vdd 0 ideal
xs4_s1s2_low t_s1s2_low vu1_s1s2_low phi2e phi2eb vdd 0 ideal
xs5_s1s2_low t_s1s2_low vi2_s1s2_low phi1 phi1b vdd 0 ideal
xs6_s1s2_low vi1_s1s2_low h_s1s2_low phi1 phi1b vdd 0 ideal
xs7_s1s2_low h_s1s2_low vref_s1s2_low phi2 phi2b vdd 0 ideal
xcaps_s1s2_high vi1_s1s2_high vref_s1s2_high h_s1s2_high vi2_s1s2_high a_s1s2_high c_s1s2_high t_s1s2_high vu1_s1s2_high out_s1s2_high 0 amret_capcc_opamp
xcore_s1s2_high vi1_s1s2_high vu1_s1s2_high vref_s1s2_high vi2_s1s2_high out_s1s2_high ibias_s1s2_high vdd 0 amret_gain_core
xstart_s1s2_high vi1_s1s2_high vu1_s1s2_high vi2_s1s2_high out_s1s2_high ibias_s1s2_high vdd 0 start
xs1_s1s2_high a_s1s2_high high phi1s phi1sb vdd 0 amret_tgate_a
xs2_s1s2_high c_s1s2_high high phi1s phi1sb vdd 0 amret_tgate_a
xs3_s1s2_high a_s1s2_high c_s1s2_high phi2 phi2b vdd 0 ideal
xs4_s1s2_high t_s1s2_high vu1_s1s2_high phi2e phi2eb vdd 0 ideal
xs5_s1s2_high t_s1s2_high vi2_s1s2_high phi1 phi1b vdd 0 ideal
xs6_s1s2_high vi1_s1s2_high h_s1s2_high phi1 phi1b vdd 0 ideal
xs7_s1s2_high h_s1s2_high vref_s1s2_high phi2 phi2b vdd 0 ideal

* S3 real
xcaps_s3_low vi1_s3_low vref_s3_low h_s3_low vi2_s3_low a_s3_low c_s3_low t_s3_low vu1_s3_low out_s3_low 0 amret_capcc_opamp
xcore_s3_low vi1_s3_low vu1_s3_low vref_s3_low vi2_s3_low out_s3_low ibias_s3_low vdd 0 amret_gain_core
xstart_s3_low vi1_s3_low vu1_s3_low vi2_s3_low out_s3_low ibias_s3_low vdd 0 start
xs1_s3_low a_s3_low low phi1s phi1sb vdd 0 ideal
xs2_s3_low c_s3_low low phi1s phi1sb vdd 0 ideal
xs3_s3_low a_s3_low c_s3_low phi2 phi2b vdd 0 amret_tgate_s
xs4_s3_low t_s3_low vu1_s3_low phi2e phi2eb vdd 0 ideal
xs5_s3_low t_s3_low vi2_s3_low phi1 phi1b vdd 0 ideal
xs6_s3_low vi1_s3_low h_s3_low phi1 phi1b vdd 0 ideal
xs7_s3_low h_s3_low vref_s3_low phi2 phi2b vdd 0 ideal
xcaps_s3_high vi1_s3_high vref_s3_high h_s3_high vi2_s3_high a_s3_high c_s3_high t_s3_high vu1_s3_high out_s3_high 0 amret_capcc_opamp
xcore_s3_high vi1_s3_high vu1_s3_high vref_s3_high vi2_s3_high out_s3_high ibias_s3_high vdd 0 amret_gain_core
xstart_s3_high vi1_s3_high vu1_s3_high vi2_s3_high out_s3_high ibias_s3_high vdd 0 start
xs1_s3_high a_s3_high high phi1s phi1sb vdd 0 ideal
xs2_s3_high c_s3_high high phi1s phi1sb vdd 0 ideal
xs3_s3_high a_s3_high c_s3_high phi2 phi2b vdd 0 amret_tgate_s
xs4_s3_high t_s3_high vu1_s3_high phi2e phi2eb vdd 0 ideal
xs5_s3_high t_s3_high vi2_s3_high phi1 phi1b vdd 0 ideal
xs6_s3_high vi1_s3_high h_s3_high phi1 phi1b vdd 0 ideal
xs7_s3_high h_s3_high vref_s3_high phi2 phi2b vdd 0 ideal

* S1, S2 and S3 real
xcaps_s1s2s3_low vi1_s1s2s3_low vref_s1s2s3_low h_s1s2s3_low vi2_s1s2s3_low a_s1s2s3_low c_s1s2s3_low t_s1s2s3_low vu1_s1s2s3_low out_s1s2s3_low 0 amret_capcc_opamp
xcore_s1s2s3_low vi1_s1s2s3_low vu1_s1s2s3_low vref_s1s2s3_low vi2_s1s2s3_low out_s1s2s3_low ibias_s1s2s3_low vdd 0 amret_gain_core
xstart_s1s2s3_low vi1_s1s2s3_low vu1_s1s2s3_low vi2_s1s2s3_low out_s1s2s3_low ibias_s1s2s3_low vdd 0 start
xs1_s1s2s3_low a_s1s2s3_low low phi1s phi1sb vdd 0 amret_tgate_a
xs2_s1s2s3_low c_s1s2s3_low low phi1s phi1sb vdd 0 amret_tgate_a
xs3_s1s2s3_low a_s1s2s3_low c_s1s2s3_low phi2 phi2b vdd 0 amret_tgate_s
xs4_s1s2s3_low t_s1s2s3_low vu1_s1s2s3_low phi2e phi2eb vdd 0 ideal
xs5_s1s2s3_low t_s1s2s3_low vi2_s1s2s3_low phi1 phi1b vdd 0 ideal
xs6_s1s2s3_low vi1_s1s2s3_low h_s1s2s3_low phi1 phi1b vdd 0 ideal
xs7_s1s2s3_low h_s1s2s3_low vref_s1s2s3_low phi2 phi2b vdd 0 ideal
xcaps_s1s2s3_high vi1_s1s2s3_high vref_s1s2s3_high h_s1s2s3_high vi2_s1s2s3_high a_s1s2s3_high c_s1s2s3_high t_s1s2s3_high vu1_s1s2s3_high out_s1s2s3_high 0 amret_capcc_opamp
xcore_s1s2s3_high vi1_s1s2s3_high vu1_s1s2s3_high vref_s1s2s3_high vi2_s1s2s3_high out_s1s2s3_high ibias_s1s2s3_high vdd 0 amret_gain_core
xstart_s1s2s3_high vi1_s1s2s3_high vu1_s1s2s3_high vi2_s1s2s3_high out_s1s2s3_high ibias_s1s2s3_high vdd 0 start
xs1_s1s2s3_high a_s1s2s3_high high phi1s phi1sb vdd 0 amret_tgate_a
xs2_s1s2s3_high c_s1s2s3_high high phi1s phi1sb vdd 0 amret_tgate_a
xs3_s1s2s3_high a_s1s2s3_high c_s1s2s3_high phi2 phi2b vdd 0 amret_tgate_s
xs4_s1s2s3_high t_s1s2s3_high vu1_s1s2s3_high phi2e phi2eb vdd 0 ideal
xs5_s1s2s3_high t_s1s2s3_high vi2_s1s2s3_high phi1 phi1b vdd 0 ideal
xs6_s1s2s3_high vi1_s1s2s3_high h_s1s2s3_high phi1 phi1b vdd 0 ideal
xs7_s1s2s3_high h_s1s2s3_high vref_s1s2s3_high phi2 phi2b vdd 0 ideal

* S1, S2 and S5 real
xcaps_s1s2s5_low vi1_s1s2s5_low vref_s1s2s5_low h_s1s2s5_low vi2_s1s2s5_low a_s1s2s5_low c_s1s2s5_low t_s1s2s5_low vu1_s1s2s5_low out_s1s2s5_low 0 amret_capcc_opamp
xcore_s1s2s5_low vi1_s1s2s5_low vu1_s1s2s5_low vref_s1s2s5_low vi2_s1s2s5_low out_s1s2s5_low ibias_s1s2s5_low vdd 0 amret_gain_core
xstart_s1s2s5_low vi1_s1s2s5_low vu1_s1s2s5_low vi2_s1s2s5_low out_s1s2s5_low ibias_s1s2s5_low vdd 0 start
xs1_s1s2s5_low a_s1s2s5_low low phi1s phi1sb vdd 0 amret_tgate_a
xs2_s1s2s5_low c_s1s2s5_low low phi1s phi1sb vdd 0 amret_tgate_a
xs3_s1s2s5_low a_s1s2s5_low c_s1s2s5_low phi2 phi2b vdd 0 ideal
xs4_s1s2s5_low t_s1s2s5_low vu1_s1s2s5_low phi2e phi2eb vdd 0 ideal
xs5_s1s2s5_low t_s1s2s5_low vi2_s1s2s5_low phi1 phi1b vdd 0 amret_tgate_s
xs6_s1s2s5_low vi1_s1s2s5_low h_s1s2s5_low phi1 phi1b vdd 0 ideal
xs7_s1s2s5_low h_s1s2s5_low vref_s1s2s5_low phi2 phi2b vdd 0 ideal
xcaps_s1s2s5_high vi1_s1s2s5_high vref_s1s2s5_high h_s1s2s5_high vi2_s1s2s5_high a_s1s2s5_high c_s1s2s5_high t_s1s2s5_high vu1_s1s2s5_high out_s1s2s5_high 0 amret_capcc_opamp
xcore_s1s2s5_high vi1_s1s2s5_high vu1_s1s2s5_high vref_s1s2s5_high vi2_s1s2s5_high out_s1s2s5_high ibias_s1s2s5_high vdd 0 amret_gain_core
xstart_s1s2s5_high vi1_s1s2s5_high vu1_s1s2s5_high vi2_s1s2s5_high out_s1s2s5_high ibias_s1s2s5_high vdd 0 start
xs1_s1s2s5_high a_s1s2s5_high high phi1s phi1sb vdd 0 amret_tgate_a
xs2_s1s2s5_high c_s1s2s5_high high phi1s phi1sb vdd 0 amret_tgate_a
xs3_s1s2s5_high a_s1s2s5_high c_s1s2s5_high phi2 phi2b vdd 0 ideal
xs4_s1s2s5_high t_s1s2s5_high vu1_s1s2s5_high phi2e phi2eb vdd 0 ideal
xs5_s1s2s5_high t_s1s2s5_high vi2_s1s2s5_high phi1 phi1b vdd 0 amret_tgate_s
xs6_s1s2s5_high vi1_s1s2s5_high h_s1s2s5_high phi1 phi1b vdd 0 ideal
xs7_s1s2s5_high h_s1s2s5_high vref_s1s2s5_high phi2 phi2b vdd 0 ideal

* S1, S2 and S6 real
xcaps_s1s2s6_low vi1_s1s2s6_low vref_s1s2s6_low h_s1s2s6_low vi2_s1s2s6_low a_s1s2s6_low c_s1s2s6_low t_s1s2s6_low vu1_s1s2s6_low out_s1s2s6_low 0 amret_capcc_opamp
xcore_s1s2s6_low vi1_s1s2s6_low vu1_s1s2s6_low vref_s1s2s6_low vi2_s1s2s6_low out_s1s2s6_low ibias_s1s2s6_low vdd 0 amret_gain_core
xstart_s1s2s6_low vi1_s1s2s6_low vu1_s1s2s6_low vi2_s1s2s6_low out_s1s2s6_low ibias_s1s2s6_low vdd 0 start
xs1_s1s2s6_low a_s1s2s6_low low phi1s phi1sb vdd 0 amret_tgate_a
xs2_s1s2s6_low c_s1s2s6_low low phi1s phi1sb vdd 0 amret_tgate_a
xs3_s1s2s6_low a_s1s2s6_low c_s1s2s6_low phi2 phi2b vdd 0 ideal
xs4_s1s2s6_low t_s1s2s6_low vu1_s1s2s6_low phi2e phi2eb vdd 0 ideal
xs5_s1s2s6_low t_s1s2s6_low vi2_s1s2s6_low phi1 phi1b vdd 0 ideal
xs6_s1s2s6_low vi1_s1s2s6_low h_s1s2s6_low phi1 phi1b vdd 0 amret_tgate_a
xs7_s1s2s6_low h_s1s2s6_low vref_s1s2s6_low phi2 phi2b vdd 0 ideal
xcaps_s1s2s6_high vi1_s1s2s6_high vref_s1s2s6_high h_s1s2s6_high vi2_s1s2s6_high a_s1s2s6_high c_s1s2s6_high t_s1s2s6_high vu1_s1s2s6_high out_s1s2s6_high 0 amret_capcc_opamp
xcore_s1s2s6_high vi1_s1s2s6_high vu1_s1s2s6_high vref_s1s2s6_high vi2_s1s2s6_high out_s1s2s6_high ibias_s1s2s6_high vdd 0 amret_gain_core
xstart_s1s2s6_high vi1_s1s2s6_high vu1_s1s2s6_high vi2_s1s2s6_high out_s1s2s6_high ibias_s1s2s6_high vdd 0 start
xs1_s1s2s6_high a_s1s2s6_high high phi1s phi1sb vdd 0 amret_tgate_a
xs2_s1s2s6_high c_s1s2s6_high high phi1s phi1sb vdd 0 amret_tgate_a
xs3_s1s2s6_high a_s1s2s6_high c_s1s2s6_high phi2 phi2b vdd 0 ideal
xs4_s1s2s6_high t_s1s2s6_high vu1_s1s2s6_high phi2e phi2eb vdd 0 ideal
xs5_s1s2s6_high t_s1s2s6_high vi2_s1s2s6_high phi1 phi1b vdd 0 ideal
xs6_s1s2s6_high vi1_s1s2s6_high h_s1s2s6_high phi1 phi1b vdd 0 amret_tgate_a
xs7_s1s2s6_high h_s1s2s6_high vref_s1s2s6_high phi2 phi2b vdd 0 ideal

* Tighten reltol, because 1e-5 moves the change between levels by 0.004 fC.
.options reltol=1e-6

.control
echo "network_one_edge: 15 periods, five sets of real gates at two levels"
tran 5n 7.2u
linearize v(out_s1s2_low) v(out_s1s2_high) v(out_s3_low) v(out_s3_high) v(out_s1s2s3_low) v(out_s1s2s3_high) v(out_s1s2s5_low) v(out_s1s2s5_high) v(out_s1s2s6_low) v(out_s1s2s6_high)

* Read OUT 10 ns before phi1s falls, in periods 4, 9 and 14
*
* OUT moves by q/Cf each period for a charge q at vi1, and Cf equals Cs,
* so the drift per period is the buffer's error V(OUT) - V(INP), and the
* charge is given at the nominal Cs of 1.24 pF.
let first = 422
let middle = 922
let last = 1422
foreach case s1s2 s3 s1s2s3 s1s2s5 s1s2s6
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
