* Gain core operating point for the sizing script

.include header.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias 2u
xcore vi1 vu1 vref vi2 out ibias vdd 0 amret_gain_core

* Close A1 and A2 each on itself
* Each loop is an inductor that shorts in the operating point and opens in
* the 1 Hz AC run, so the gains are read open-loop at the switching point.
Lsw1 vu1 vi1 1e9
Lsw2 out vi2 1e9

* Drive both inputs for the AC run
Cac1 vi1 ac1 1
Vac1 ac1 0 dc 0 ac 1
Cac2 vi2 ac2 1
Vac2 ac2 0 dc 0 ac 1

.options klu

.control
set noaskquit
echo "core_op: operating point and 1 Hz gains of the schematic core"
op
strcmp failed $curplot const
if $failed = 0
  echo "core_op: operating point failed"
  quit
end

* Read the levels and the supply current
let vsw1_v = v(vu1)
let vsw2_v = v(out)
let vref_v = v(vref)
let idd_ua = -i(vdd) * 1e6

* Sum A1 and A3 over their fingers
let branch = 0
let gm1 = 0
let gds1 = 0
let cgg_a1 = 0
let c_gd1 = 0
let c_vu1 = 0
let gm3 = 0
let gds3 = 0
let c_vref = 0
foreach finger 1 2 3 4
  set device = "m.xcore.xa1{$finger}.msky130_fd_pr__nfet_01v8"
  let branch = branch + @{$device}[id]
  let gm1 = gm1 + @{$device}[gm]
  let gds1 = gds1 + @{$device}[gds]
  let cgg_a1 = cgg_a1 + @{$device}[cgg] + @{$device}[cgso] + @{$device}[cgdo]
  let c_gd1 = c_gd1 + @{$device}[cgdo] - @{$device}[cgd]
  let c_vu1 = c_vu1 + @{$device}[capbd] + @{$device}[cdd] + @{$device}[cgd]
  set device = "m.xcore.xa3{$finger}.msky130_fd_pr__nfet_01v8"
  let branch = branch + @{$device}[id]
  let gm3 = gm3 + @{$device}[gm]
  let gds3 = gds3 + @{$device}[gds]
  let c_vref = c_vref + @{$device}[cgg] + @{$device}[cgso] + @{$device}[capbd]
  let c_vref = c_vref + @{$device}[cdd] + @{$device}[cdg] + @{$device}[cgd]
end

* Sum A2 over its fingers
let gm2 = 0
let gds2 = 0
let c_vi2 = 0
let c_out = 0
foreach finger 1 2 3 4 5 6
  set device = "m.xcore.xa2{$finger}.msky130_fd_pr__nfet_01v8"
  let branch = branch + @{$device}[id]
  let gm2 = gm2 + @{$device}[gm]
  let gds2 = gds2 + @{$device}[gds]
  let c_vi2 = c_vi2 + @{$device}[cgg] + @{$device}[cgso] + @{$device}[cgdo]
  let c_out = c_out + @{$device}[capbd] + @{$device}[cdd]
end

* Sum the loads, eight fingers for A1 and A3 and twelve for A2
let gds_load1 = 0
let gds_load3 = 0
foreach finger 1 2 3 4 5 6 7 8
  set device = "m.xcore.xp1{$finger}.msky130_fd_pr__pfet_01v8"
  let gds_load1 = gds_load1 + @{$device}[gds]
  let c_vu1 = c_vu1 + @{$device}[capbd] + @{$device}[cgdo] + @{$device}[cdd]
  set device = "m.xcore.xp3{$finger}.msky130_fd_pr__pfet_01v8"
  let gds_load3 = gds_load3 + @{$device}[gds]
  let c_vref = c_vref + @{$device}[capbd] + @{$device}[cgdo] + @{$device}[cdd]
end
let gds_load2 = 0
foreach finger 1 2 3 4 5 6 7 8 9 10 11 12
  set device = "m.xcore.xp2{$finger}.msky130_fd_pr__pfet_01v8"
  let gds_load2 = gds_load2 + @{$device}[gds]
  let c_out = c_out + @{$device}[capbd] + @{$device}[cgdo] + @{$device}[cdd]
end

* Check the sums against the supply current
* A finger that is renamed or added in the cell drops out of the sums without
* an error, so every drain current summed here, the mirror's and IBIAS must
* add up to the supply current.
foreach finger 1 2 3 4
  let branch = branch + @m.xcore.xnm{$finger}.msky130_fd_pr__nfet_01v8[id]
end
let missing = abs(branch + 2e-6 + i(vdd)) / abs(i(vdd))
if missing > 1e-3
  echo "core_op: fingers summed carry $&branch A against $&idd_ua uA of supply"
  quit
end

* Print only the figures that were computed and are finite
foreach name vsw1_v vsw2_v vref_v idd_ua gm1 gm2 gm3 gds1 gds2 gds3 gds_load1 gds_load2 gds_load3 cgg_a1 c_gd1 c_vu1 c_vi2 c_vref c_out
  if abs($name) >= 0
    let value = $name
    echo "$name = $&value"
  end
end

* Read the gains at the switching point
ac lin 1 1 1
let a1 = mag(v(vu1) / v(vi1))
let a2 = mag(v(out) / v(vi2))
foreach name a1 a2
  if abs($name) >= 0
    let value = $name
    echo "$name = $&value"
  end
end
quit
.endc

.end
