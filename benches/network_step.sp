* Input network on the real stages, time step
* Written by benches/network_decks.py, which you edit instead

* The planned network of the phase-order bench, run with a largest time
* step of 0.5 ns instead of 5 ns, to show what the step costs.

Vsupply vdd 0 {vdd}
Vlow low 0 {vdd/2-0.3}
Vhigh high 0 {vdd/2+0.3}
xphases phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b phases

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
echo "network_step: 15 periods, planned network at two levels, 0.5 ns step"
tran 0.5n 7.2u
linearize v(out_plan_low) v(out_plan_high)

* Read OUT 10 ns before phi1s falls, in periods 4, 9 and 14
*
* OUT moves by q/Cf each period for a charge q at vi1, and Cf equals Cs,
* so the drift per period is the buffer's error V(OUT) - V(INP), and the
* charge is given at the nominal Cs of 1.24 pF.
let first = 4220
let middle = 9220
let last = 14220
foreach case plan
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
