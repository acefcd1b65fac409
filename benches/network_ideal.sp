* Input network on the real stages, buffer with ideal edges
* Written by benches/network_decks.py, which you edit instead

* The planned network of the buffer deck alone, with the ideal phases of
* the phase-order study. Its CPU time is the reference for the generator's.

Vsupply vdd 0 {vdd}
Vlow low 0 {vdd/2-0.3}
Vhigh high 0 {vdd/2+0.3}
xphases phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b phases

* S4 on phi2e, S3 as amret_tgate_u, S5 on phi1e
xcaps_plan_low vi1_plan_low vref_plan_low h_plan_low vi2_plan_low a_plan_low c_plan_low t_plan_low vu1_plan_low out_plan_low 0 amret_capcc_opamp
xcore_plan_low vi1_plan_low vu1_plan_low vref_plan_low vi2_plan_low out_plan_low ibias_plan_low vdd 0 amret_gain_core
xstart_plan_low vi1_plan_low vu1_plan_low vi2_plan_low out_plan_low ibias_plan_low vdd 0 start
xs1_plan_low a_plan_low out_plan_low phi1s phi1sb vdd 0 amret_tgate_a
xs2_plan_low c_plan_low low phi1s phi1sb vdd 0 amret_tgate_a
xs3_plan_low a_plan_low c_plan_low phi2 phi2b vdd 0 amret_tgate_u
xs4_plan_low t_plan_low vu1_plan_low phi2e phi2eb vdd 0 amret_tgate_a
xs5_plan_low t_plan_low vi2_plan_low phi1e phi1eb vdd 0 amret_tgate_s
xs6_plan_low vi1_plan_low h_plan_low phi1 phi1b vdd 0 amret_tgate_a
xs7_plan_low h_plan_low vref_plan_low phi2 phi2b vdd 0 amret_tgate_n
xcaps_plan_high vi1_plan_high vref_plan_high h_plan_high vi2_plan_high a_plan_high c_plan_high t_plan_high vu1_plan_high out_plan_high 0 amret_capcc_opamp
xcore_plan_high vi1_plan_high vu1_plan_high vref_plan_high vi2_plan_high out_plan_high ibias_plan_high vdd 0 amret_gain_core
xstart_plan_high vi1_plan_high vu1_plan_high vi2_plan_high out_plan_high ibias_plan_high vdd 0 start
xs1_plan_high a_plan_high out_plan_high phi1s phi1sb vdd 0 amret_tgate_a
xs2_plan_high c_plan_high high phi1s phi1sb vdd 0 amret_tgate_a
xs3_plan_high a_plan_high c_plan_high phi2 phi2b vdd 0 amret_tgate_u
xs4_plan_high t_plan_high vu1_plan_high phi2e phi2eb vdd 0 amret_tgate_a
xs5_plan_high t_plan_high vi2_plan_high phi1e phi1eb vdd 0 amret_tgate_s
xs6_plan_high vi1_plan_high h_plan_high phi1 phi1b vdd 0 amret_tgate_a
xs7_plan_high h_plan_high vref_plan_high phi2 phi2b vdd 0 amret_tgate_n
Cload_plan_low out_plan_low 0 5p
Cload_plan_high out_plan_high 0 5p

* Tighten reltol, because 1e-5 moves the change between levels by 0.004 fC.
.options klu reltol=1e-6

.control
echo "network_ideal: 30 periods, the planned network as a buffer at two levels"
tran 5n 15.2u
rusage time
linearize v(low) v(high) v(out_plan_low) v(out_plan_high)

* Read V(OUT) - V(INP) as the mean over periods 26 to 30 and 10 ns before phi1s falls in period 29
let start = 2600
let stop = 2999
let sample = 2922
foreach case plan
  foreach level low high
    let error = v(out_{$case}_$level) - v($level)
    let window = error[start,stop]
    let average = mean(window) * 1e6
    let mean_$level = average
    let sampled = error[sample] * 1e6
    let early = error[sample - 400] * 1e6
    echo "error_{$case}_{$level}_uv = $&average"
    echo "sample_{$case}_{$level}_uv = $&sampled"
    echo "sample_{$case}_{$level}_earlier_uv = $&early"
  end
  let change = mean_high - mean_low
  echo "change_{$case}_uv = $&change"
end
.endc

.end
