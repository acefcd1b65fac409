* Input network on the real stages, phase orders
* Written by benches/network_decks.py, which you edit instead

* The network of figure 2.19 of the thesis up to Cf, on the extracted gain
* core and capacitor array, with every switch as its extracted gate cell.
* INP and INN are tied to vdd/2 - 0.3 V in one copy and to vdd/2 + 0.3 V
* in the other, so the difference between the two is injection. Order b
* opens S1 and S2 on phi1s, 5 ns before S5 and S6 on phi1.

Vsupply vdd 0 {vdd}
Vlow low 0 {vdd/2-0.3}
Vhigh high 0 {vdd/2+0.3}
xphases phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b phases

* Order b, S4 on phi2, S3 as amret_tgate_s
xcaps_b_low vi1_b_low vref_b_low h_b_low vi2_b_low a_b_low c_b_low t_b_low vu1_b_low out_b_low 0 amret_capcc_opamp
xcore_b_low vi1_b_low vu1_b_low vref_b_low vi2_b_low out_b_low ibias_b_low vdd 0 amret_gain_core
xstart_b_low vi1_b_low vu1_b_low vi2_b_low out_b_low ibias_b_low vdd 0 start
xs1_b_low a_b_low low phi1s phi1sb vdd 0 amret_tgate_a
xs2_b_low c_b_low low phi1s phi1sb vdd 0 amret_tgate_a
xs3_b_low a_b_low c_b_low phi2 phi2b vdd 0 amret_tgate_s
xs4_b_low t_b_low vu1_b_low phi2 phi2b vdd 0 amret_tgate_a
xs5_b_low t_b_low vi2_b_low phi1 phi1b vdd 0 amret_tgate_s
xs6_b_low vi1_b_low h_b_low phi1 phi1b vdd 0 amret_tgate_a
xs7_b_low h_b_low vref_b_low phi2 phi2b vdd 0 amret_tgate_n
xcaps_b_high vi1_b_high vref_b_high h_b_high vi2_b_high a_b_high c_b_high t_b_high vu1_b_high out_b_high 0 amret_capcc_opamp
xcore_b_high vi1_b_high vu1_b_high vref_b_high vi2_b_high out_b_high ibias_b_high vdd 0 amret_gain_core
xstart_b_high vi1_b_high vu1_b_high vi2_b_high out_b_high ibias_b_high vdd 0 start
xs1_b_high a_b_high high phi1s phi1sb vdd 0 amret_tgate_a
xs2_b_high c_b_high high phi1s phi1sb vdd 0 amret_tgate_a
xs3_b_high a_b_high c_b_high phi2 phi2b vdd 0 amret_tgate_s
xs4_b_high t_b_high vu1_b_high phi2 phi2b vdd 0 amret_tgate_a
xs5_b_high t_b_high vi2_b_high phi1 phi1b vdd 0 amret_tgate_s
xs6_b_high vi1_b_high h_b_high phi1 phi1b vdd 0 amret_tgate_a
xs7_b_high h_b_high vref_b_high phi2 phi2b vdd 0 amret_tgate_n

* S4 on phi2e
xcaps_e_low vi1_e_low vref_e_low h_e_low vi2_e_low a_e_low c_e_low t_e_low vu1_e_low out_e_low 0 amret_capcc_opamp
xcore_e_low vi1_e_low vu1_e_low vref_e_low vi2_e_low out_e_low ibias_e_low vdd 0 amret_gain_core
xstart_e_low vi1_e_low vu1_e_low vi2_e_low out_e_low ibias_e_low vdd 0 start
xs1_e_low a_e_low low phi1s phi1sb vdd 0 amret_tgate_a
xs2_e_low c_e_low low phi1s phi1sb vdd 0 amret_tgate_a
xs3_e_low a_e_low c_e_low phi2 phi2b vdd 0 amret_tgate_s
xs4_e_low t_e_low vu1_e_low phi2e phi2eb vdd 0 amret_tgate_a
xs5_e_low t_e_low vi2_e_low phi1 phi1b vdd 0 amret_tgate_s
xs6_e_low vi1_e_low h_e_low phi1 phi1b vdd 0 amret_tgate_a
xs7_e_low h_e_low vref_e_low phi2 phi2b vdd 0 amret_tgate_n
xcaps_e_high vi1_e_high vref_e_high h_e_high vi2_e_high a_e_high c_e_high t_e_high vu1_e_high out_e_high 0 amret_capcc_opamp
xcore_e_high vi1_e_high vu1_e_high vref_e_high vi2_e_high out_e_high ibias_e_high vdd 0 amret_gain_core
xstart_e_high vi1_e_high vu1_e_high vi2_e_high out_e_high ibias_e_high vdd 0 start
xs1_e_high a_e_high high phi1s phi1sb vdd 0 amret_tgate_a
xs2_e_high c_e_high high phi1s phi1sb vdd 0 amret_tgate_a
xs3_e_high a_e_high c_e_high phi2 phi2b vdd 0 amret_tgate_s
xs4_e_high t_e_high vu1_e_high phi2e phi2eb vdd 0 amret_tgate_a
xs5_e_high t_e_high vi2_e_high phi1 phi1b vdd 0 amret_tgate_s
xs6_e_high vi1_e_high h_e_high phi1 phi1b vdd 0 amret_tgate_a
xs7_e_high h_e_high vref_e_high phi2 phi2b vdd 0 amret_tgate_n

* S4 on phi2e, S3 as amret_tgate_u
xcaps_u_low vi1_u_low vref_u_low h_u_low vi2_u_low a_u_low c_u_low t_u_low vu1_u_low out_u_low 0 amret_capcc_opamp
xcore_u_low vi1_u_low vu1_u_low vref_u_low vi2_u_low out_u_low ibias_u_low vdd 0 amret_gain_core
xstart_u_low vi1_u_low vu1_u_low vi2_u_low out_u_low ibias_u_low vdd 0 start
xs1_u_low a_u_low low phi1s phi1sb vdd 0 amret_tgate_a
xs2_u_low c_u_low low phi1s phi1sb vdd 0 amret_tgate_a
xs3_u_low a_u_low c_u_low phi2 phi2b vdd 0 amret_tgate_u
xs4_u_low t_u_low vu1_u_low phi2e phi2eb vdd 0 amret_tgate_a
xs5_u_low t_u_low vi2_u_low phi1 phi1b vdd 0 amret_tgate_s
xs6_u_low vi1_u_low h_u_low phi1 phi1b vdd 0 amret_tgate_a
xs7_u_low h_u_low vref_u_low phi2 phi2b vdd 0 amret_tgate_n
xcaps_u_high vi1_u_high vref_u_high h_u_high vi2_u_high a_u_high c_u_high t_u_high vu1_u_high out_u_high 0 amret_capcc_opamp
xcore_u_high vi1_u_high vu1_u_high vref_u_high vi2_u_high out_u_high ibias_u_high vdd 0 amret_gain_core
xstart_u_high vi1_u_high vu1_u_high vi2_u_high out_u_high ibias_u_high vdd 0 start
xs1_u_high a_u_high high phi1s phi1sb vdd 0 amret_tgate_a
xs2_u_high c_u_high high phi1s phi1sb vdd 0 amret_tgate_a
xs3_u_high a_u_high c_u_high phi2 phi2b vdd 0 amret_tgate_u
xs4_u_high t_u_high vu1_u_high phi2e phi2eb vdd 0 amret_tgate_a
xs5_u_high t_u_high vi2_u_high phi1 phi1b vdd 0 amret_tgate_s
xs6_u_high vi1_u_high h_u_high phi1 phi1b vdd 0 amret_tgate_a
xs7_u_high h_u_high vref_u_high phi2 phi2b vdd 0 amret_tgate_n

* S4 on phi2e, S3 as amret_tgate_u, S5 on phi1e
xcaps_plan_low vi1_plan_low vref_plan_low h_plan_low vi2_plan_low a_plan_low c_plan_low t_plan_low vu1_plan_low out_plan_low 0 amret_capcc_opamp
xcore_plan_low vi1_plan_low vu1_plan_low vref_plan_low vi2_plan_low out_plan_low ibias_plan_low vdd 0 amret_gain_core
xstart_plan_low vi1_plan_low vu1_plan_low vi2_plan_low out_plan_low ibias_plan_low vdd 0 start
xs1_plan_low a_plan_low low phi1s phi1sb vdd 0 amret_tgate_a
xs2_plan_low c_plan_low low phi1s phi1sb vdd 0 amret_tgate_a
xs3_plan_low a_plan_low c_plan_low phi2 phi2b vdd 0 amret_tgate_u
xs4_plan_low t_plan_low vu1_plan_low phi2e phi2eb vdd 0 amret_tgate_a
xs5_plan_low t_plan_low vi2_plan_low phi1e phi1eb vdd 0 amret_tgate_s
xs6_plan_low vi1_plan_low h_plan_low phi1 phi1b vdd 0 amret_tgate_a
xs7_plan_low h_plan_low vref_plan_low phi2 phi2b vdd 0 amret_tgate_n
xcaps_plan_high vi1_plan_high vref_plan_high h_plan_high vi2_plan_high a_plan_high c_plan_high t_plan_high vu1_plan_high out_plan_high 0 amret_capcc_opamp
xcore_plan_high vi1_plan_high vu1_plan_high vref_plan_high vi2_plan_high out_plan_high ibias_plan_high vdd 0 amret_gain_core
xstart_plan_high vi1_plan_high vu1_plan_high vi2_plan_high out_plan_high ibias_plan_high vdd 0 start
xs1_plan_high a_plan_high high phi1s phi1sb vdd 0 amret_tgate_a
xs2_plan_high c_plan_high high phi1s phi1sb vdd 0 amret_tgate_a
xs3_plan_high a_plan_high c_plan_high phi2 phi2b vdd 0 amret_tgate_u
xs4_plan_high t_plan_high vu1_plan_high phi2e phi2eb vdd 0 amret_tgate_a
xs5_plan_high t_plan_high vi2_plan_high phi1e phi1eb vdd 0 amret_tgate_s
xs6_plan_high vi1_plan_high h_plan_high phi1 phi1b vdd 0 amret_tgate_a
xs7_plan_high h_plan_high vref_plan_high phi2 phi2b vdd 0 amret_tgate_n

* Tighten reltol, because 1e-5 moves the change between levels by 0.004 fC.
.options reltol=1e-6

.control
echo "network_orders: 15 periods, four cases at two levels"
tran 5n 7.2u
linearize v(out_b_low) v(out_b_high) v(out_e_low) v(out_e_high) v(out_u_low) v(out_u_high) v(out_plan_low) v(out_plan_high)

* Read OUT 10 ns before phi1s falls, in periods 4, 9 and 14
*
* OUT moves by q/Cf each period for a charge q at vi1, and Cf equals Cs,
* so the drift per period is the buffer's error V(OUT) - V(INP), and the
* charge is given at the nominal Cs of 1.24 pF.
let first = 422
let middle = 922
let last = 1422
foreach case b e u plan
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
