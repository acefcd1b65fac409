* Threshold and channel charge sigma of the op-amp's devices

.include header.spice
.csparam copies={copies}

Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vsum sum 0 {vsum}

* One of every geometry
*
* Each switch device is on, with source and drain at the level where it
* opens: vdd/2 for S1, S2 and S3 (mid), the switching point of A1 for S4,
* S5 and S6 (sum). The pair finger and the load finger are diode-connected
* at their share of A1's 16 uA.
.subckt geometries vdd mid sum
xnfet_0p84_mid mid vdd mid 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnfet_0p42_mid mid vdd mid 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnfet_0p84_sum sum vdd sum 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnfet_0p42_sum sum vdd sum 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpfet_1p68_mid mid 0 mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xpfet_0p84_mid mid 0 mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xpfet_1p68_sum sum 0 sum vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xpfet_0p84_sum sum 0 sum vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Ipair vdd pair 4u
xpair_nfet pair pair 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2
Iload load 0 2u
xload_pfet load load vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3
.ends

xset1 vdd mid sum geometries
xset2 vdd mid sum geometries
xset3 vdd mid sum geometries
xset4 vdd mid sum geometries
xset5 vdd mid sum geometries
xset6 vdd mid sum geometries
xset7 vdd mid sum geometries
xset8 vdd mid sum geometries
xset9 vdd mid sum geometries
xset10 vdd mid sum geometries
xset11 vdd mid sum geometries
xset12 vdd mid sum geometries
xset13 vdd mid sum geometries
xset14 vdd mid sum geometries
xset15 vdd mid sum geometries
xset16 vdd mid sum geometries
xset17 vdd mid sum geometries
xset18 vdd mid sum geometries
xset19 vdd mid sum geometries
xset20 vdd mid sum geometries
xset21 vdd mid sum geometries
xset22 vdd mid sum geometries
xset23 vdd mid sum geometries
xset24 vdd mid sum geometries
xset25 vdd mid sum geometries
xset26 vdd mid sum geometries
xset27 vdd mid sum geometries
xset28 vdd mid sum geometries
xset29 vdd mid sum geometries
xset30 vdd mid sum geometries
xset31 vdd mid sum geometries
xset32 vdd mid sum geometries
xset33 vdd mid sum geometries
xset34 vdd mid sum geometries
xset35 vdd mid sum geometries
xset36 vdd mid sum geometries
xset37 vdd mid sum geometries
xset38 vdd mid sum geometries
xset39 vdd mid sum geometries
xset40 vdd mid sum geometries


.options klu

.control
set noaskquit
echo "device_sigma: $&copies copies of every geometry"
if copies > 40 | copies < 2
  echo "device_sigma: the deck holds 40 copies, not $&copies"
  quit 1
end
op

define sample_sigma(values) sqrt(mean((values - mean(values))^2) * length(values) / (length(values) - 1))

* Switch devices: threshold and channel charge (qd + qs)
*
* Each read starts from 1e99, because ngspice leaves a vector unchanged
* without a word when the device is missing.
let geometry_index = 0
foreach geometry nfet_0p84_mid nfet_0p42_mid nfet_0p84_sum nfet_0p42_sum pfet_1p68_mid pfet_0p84_mid pfet_1p68_sum pfet_0p84_sum
  if geometry_index < 4
    set type = nfet
  else
    set type = pfet
  end
  let geometry_index = geometry_index + 1
  let vth = vector(copies)
  let charge = vector(copies)
  let missing = 0
  let k = 0
  while k < copies
    let index = k + 1
    set device = "m.xset{$&index}.x{$geometry}.msky130_fd_pr__{$type}_01v8"
    let value = 1e99
    let value = @{$device}[vth]
    let vth[k] = value
    let drain = 1e99
    let drain = @{$device}[qd]
    let source = 1e99
    let source = @{$device}[qs]
    let charge[k] = drain + source
    if value > 1e98 | drain > 1e98 | source > 1e98
      let missing = missing + 1
    end
    let k = k + 1
  end
  if missing > 0
    echo "device_sigma: $geometry is missing from $&missing copies"
  else
    let sigma_vth = sample_sigma(vth) * 1e3
    let sigma_charge = sample_sigma(charge) * 1e15
    let slope = abs(mean((charge - mean(charge)) * (vth - mean(vth))) / mean((vth - mean(vth))^2)) * 1e15
    echo "sigma_vth_{$geometry}_mv = $&sigma_vth"
    echo "sigma_q_{$geometry}_fc = $&sigma_charge"
    echo "cch_{$geometry}_ff = $&slope"
  end
end

* Pair and load fingers: threshold and transconductance
let geometry_index = 0
foreach geometry pair_nfet load_pfet
  if geometry_index < 1
    set type = nfet
  else
    set type = pfet
  end
  let geometry_index = geometry_index + 1
  let vth = vector(copies)
  let gm = vector(copies)
  let missing = 0
  let k = 0
  while k < copies
    let index = k + 1
    set device = "m.xset{$&index}.x{$geometry}.msky130_fd_pr__{$type}_01v8"
    let value = 1e99
    let value = @{$device}[vth]
    let vth[k] = value
    let conductance = 1e99
    let conductance = @{$device}[gm]
    let gm[k] = conductance
    if value > 1e98 | conductance > 1e98
      let missing = missing + 1
    end
    let k = k + 1
  end
  if missing > 0
    echo "device_sigma: $geometry is missing from $&missing copies"
  else
    let sigma_vth = sample_sigma(vth) * 1e3
    let mean_gm = mean(gm) * 1e6
    echo "sigma_vth_{$geometry}_mv = $&sigma_vth"
    echo "gm_{$geometry}_us = $&mean_gm"
  end
end

quit
.endc

.end
