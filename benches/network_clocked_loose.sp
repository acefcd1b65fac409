* Input network on the real stages, buffer with the clock generator at reltol 1e-5
* Written by benches/network_decks.py, which you edit instead

* The planned network of the buffer deck, each copy driven by its own
* clock generator, whose CLK falls when the ideal phi1s would.

Vsupply vdd 0 {vdd}
Vlow low 0 {vdd/2-0.3}
Vhigh high 0 {vdd/2+0.3}
Vclk clk 0 pulse({vdd} 0 120n 0.5n 0.5n 249.5n 500n)
xclock_plan_low clk phi1s_plan_low phi1sb_plan_low phi1e_plan_low phi1eb_plan_low phi1_plan_low phi1b_plan_low phi2e_plan_low phi2eb_plan_low phi2_plan_low phi2b_plan_low vdd 0 amret_clockgen
xclock_plan_high clk phi1s_plan_high phi1sb_plan_high phi1e_plan_high phi1eb_plan_high phi1_plan_high phi1b_plan_high phi2e_plan_high phi2eb_plan_high phi2_plan_high phi2b_plan_high vdd 0 amret_clockgen

* S4 on phi2e, S3 as amret_tgate_u, S5 on phi1e
xcaps_plan_low vi1_plan_low vref_plan_low h_plan_low vi2_plan_low a_plan_low c_plan_low t_plan_low vu1_plan_low out_plan_low 0 amret_capcc_opamp
xcore_plan_low vi1_plan_low vu1_plan_low vref_plan_low vi2_plan_low out_plan_low ibias_plan_low vdd 0 amret_gain_core
xstart_plan_low vi1_plan_low vu1_plan_low vi2_plan_low out_plan_low ibias_plan_low vdd 0 start
xs1_plan_low a_plan_low out_plan_low phi1s_plan_low phi1sb_plan_low vdd 0 amret_tgate_a
xs2_plan_low c_plan_low low phi1s_plan_low phi1sb_plan_low vdd 0 amret_tgate_a
xs3_plan_low a_plan_low c_plan_low phi2_plan_low phi2b_plan_low vdd 0 amret_tgate_u
xs4_plan_low t_plan_low vu1_plan_low phi2e_plan_low phi2eb_plan_low vdd 0 amret_tgate_a
xs5_plan_low t_plan_low vi2_plan_low phi1e_plan_low phi1eb_plan_low vdd 0 amret_tgate_s
xs6_plan_low vi1_plan_low h_plan_low phi1_plan_low phi1b_plan_low vdd 0 amret_tgate_a
xs7_plan_low h_plan_low vref_plan_low phi2_plan_low phi2b_plan_low vdd 0 amret_tgate_n
xcaps_plan_high vi1_plan_high vref_plan_high h_plan_high vi2_plan_high a_plan_high c_plan_high t_plan_high vu1_plan_high out_plan_high 0 amret_capcc_opamp
xcore_plan_high vi1_plan_high vu1_plan_high vref_plan_high vi2_plan_high out_plan_high ibias_plan_high vdd 0 amret_gain_core
xstart_plan_high vi1_plan_high vu1_plan_high vi2_plan_high out_plan_high ibias_plan_high vdd 0 start
xs1_plan_high a_plan_high out_plan_high phi1s_plan_high phi1sb_plan_high vdd 0 amret_tgate_a
xs2_plan_high c_plan_high high phi1s_plan_high phi1sb_plan_high vdd 0 amret_tgate_a
xs3_plan_high a_plan_high c_plan_high phi2_plan_high phi2b_plan_high vdd 0 amret_tgate_u
xs4_plan_high t_plan_high vu1_plan_high phi2e_plan_high phi2eb_plan_high vdd 0 amret_tgate_a
xs5_plan_high t_plan_high vi2_plan_high phi1e_plan_high phi1eb_plan_high vdd 0 amret_tgate_s
xs6_plan_high vi1_plan_high h_plan_high phi1_plan_high phi1b_plan_high vdd 0 amret_tgate_a
xs7_plan_high h_plan_high vref_plan_high phi2_plan_high phi2b_plan_high vdd 0 amret_tgate_n
Cload_plan_low out_plan_low 0 5p
Cload_plan_high out_plan_high 0 5p

.options klu reltol=1e-5

.control
echo "network_clocked_loose: 30 periods, as network_clocked at reltol 1e-5"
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
