* Clock generator edges and supply current

* Each output drives the gates of the switches that it drives in the
* op-amp, with both sides of every switch at mid-supply, and 20 fF that
* stands for about 100 to 150 um of route until the op-amp is drawn.
Vsupply vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vclk clk 0 pulse(0 {vdd} 10n 0.5n 0.5n 249.5n 500n)
xgen clk phi1s phi1sb phi1e phi1eb phi1 phi1b phi2e phi2eb phi2 phi2b vdd 0 amret_clockgen
xs1 mid mid phi1s phi1sb vdd 0 amret_tgate_a
xs2 mid mid phi1s phi1sb vdd 0 amret_tgate_a
xs3 mid mid phi2 phi2b vdd 0 amret_tgate_u
xs4 mid mid phi2e phi2eb vdd 0 amret_tgate_a
xs5 mid mid phi1e phi1eb vdd 0 amret_tgate_s
xs6 mid mid phi1 phi1b vdd 0 amret_tgate_a
xs7 mid mid phi2 phi2b vdd 0 amret_tgate_n
Cwire_phi1s phi1s 0 20f
Cwire_phi1sb phi1sb 0 20f
Cwire_phi1e phi1e 0 20f
Cwire_phi1eb phi1eb 0 20f
Cwire_phi1 phi1 0 20f
Cwire_phi1b phi1b 0 20f
Cwire_phi2e phi2e 0 20f
Cwire_phi2eb phi2eb 0 20f
Cwire_phi2 phi2 0 20f
Cwire_phi2b phi2b 0 20f

.options klu reltol=1e-4

.control
echo "clockgen: three clock periods, edges read in the third"
tran 5n 1.51u
rusage time

* Find every edge in the period that starts when CLK rises at 1010 ns
*
* Each edge is set to zero first, because a meas that finds no edge leaves
* its vector as it was, and a let that reads a missing vector keeps the
* value of the phase before.  A figure is printed only when all of its
* edges were found, so that a stuck phase leaves its figures out.
foreach phase phi1s phi1e phi1 phi2e phi2
  let rise_$phase = 0
  let fall_$phase = 0
  let crise_$phase = 0
  let cfall_$phase = 0
  meas tran rise_$phase when v($phase)=v(mid) rise=1 from=1010n to=1510n
  meas tran fall_$phase when v($phase)=v(mid) fall=1 from=1010n to=1510n
  meas tran crise_$phase when v({$phase}b)=v(mid) rise=1 from=1010n to=1510n
  meas tran cfall_$phase when v({$phase}b)=v(mid) fall=1 from=1010n to=1510n
  let found_$phase = (rise_$phase gt 0) * (fall_$phase gt 0)
  let cfound_$phase = (crise_$phase gt 0) * (cfall_$phase gt 0)
  if found_$phase * cfound_$phase eq 0
    echo "clockgen: an edge of $phase or {$phase}b is missing, its figures are left out"
  end
end

* Every gap and the smallest, signed, so that an overlap reads negative
*
* A phi1 phase falls before a phi2 phase rises in the second half of the
* period, and a phi2 phase falls before a phi1 phase rises in the first.
if found_phi1s * found_phi1e * found_phi1 * found_phi2e * found_phi2 gt 0
  let gap = 1
  foreach first phi1s phi1e phi1
    foreach second phi2e phi2
      let after = rise_$second - fall_$first
      let before = rise_$first - fall_$second
      let after_ns = after * 1e9
      let before_ns = before * 1e9
      echo "gap_{$first}_{$second}_ns = $&after_ns"
      echo "gap_{$second}_{$first}_ns = $&before_ns"
      if after < gap
        let gap = after
      end
      if before < gap
        let gap = before
      end
    end
  end
  let gap = gap * 1e9
  echo "gap_ns = $&gap"
end

* Complement skew, the larger of the two edges in magnitude
foreach phase phi1s phi1e phi1 phi2e phi2
  if found_$phase * cfound_$phase gt 0
    let early = abs(crise_$phase - fall_$phase)
    let late = abs(cfall_$phase - rise_$phase)
    let worst = early
    if late > early
      let worst = late
    end
    let skew = worst * 1e12
    let signed_fall = (crise_$phase - fall_$phase) * 1e12
    let signed_rise = (cfall_$phase - rise_$phase) * 1e12
    echo "skew_{$phase}_ps = $&skew"
    echo "skew_{$phase}_fall_ps = $&signed_fall"
    echo "skew_{$phase}_rise_ps = $&signed_rise"
  end
end

* Leads between falling edges
if found_phi1s * found_phi1e gt 0
  let lead = (fall_phi1e - fall_phi1s) * 1e9
  echo "lead_phi1s_ns = $&lead"
end
if found_phi1e * found_phi1 gt 0
  let lead = (fall_phi1 - fall_phi1e) * 1e9
  echo "lead_phi1e_ns = $&lead"
end
if found_phi2e * found_phi2 gt 0
  let lead = (fall_phi2 - fall_phi2e) * 1e9
  echo "lead_phi2e_ns = $&lead"
end

* Spread of the rising edges within each family
if found_phi1s * found_phi1e * found_phi1 gt 0
  let first = rise_phi1s
  let last = rise_phi1s
  foreach phase phi1e phi1
    if rise_$phase < first
      let first = rise_$phase
    end
    if rise_$phase > last
      let last = rise_$phase
    end
  end
  let spread = (last - first) * 1e12
  echo "spread_phi1_ps = $&spread"
end
if found_phi2e * found_phi2 gt 0
  let spread = abs(rise_phi2 - rise_phi2e) * 1e12
  echo "spread_phi2_ps = $&spread"
end

* Duty cycles in percent of the 500 ns period
foreach phase phi1s phi1e phi1
  if found_$phase gt 0
    let duty = (fall_$phase - rise_$phase) / 500n * 100
    echo "duty_{$phase}_pct = $&duty"
  end
end
foreach phase phi2e phi2
  if found_$phase gt 0
    let duty = 100 - (rise_$phase - fall_$phase) / 500n * 100
    echo "duty_{$phase}_pct = $&duty"
  end
end

* Current drawn from the supply over the period
meas tran supply avg i(Vsupply) from=1010n to=1510n
let drawn = -supply * 1e6
echo "idd_ua = $&drawn"
.endc

.end
