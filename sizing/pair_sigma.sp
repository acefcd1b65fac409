* Vio of the A1 and A3 pair over mismatch

.include header.spice
.csparam copies={copies}

Vdd vdd 0 {vdd}

* Gain core with A1 and A2 closed on themselves
*
* vi1 follows vu1 through a low-pass of 1e9 s, so the loop is closed at DC
* and open for the 1 Hz drive in series with it.
.subckt stage_pair vdd
Ibias vdd ibias 2u
xcore vi1 vu1 vref vi2 out ibias vdd 0 amret_gain_core
Rloop1 vu1 held 1G
Chold held 0 1
Vdrive vi1 held dc 0 ac 1
Rloop2 out vi2 1G
.ends

xcore1 vdd stage_pair
xcore2 vdd stage_pair
xcore3 vdd stage_pair
xcore4 vdd stage_pair
xcore5 vdd stage_pair
xcore6 vdd stage_pair
xcore7 vdd stage_pair
xcore8 vdd stage_pair
xcore9 vdd stage_pair
xcore10 vdd stage_pair

.options klu

.control
set noaskquit
echo "pair_sigma: $&copies gain cores"
if copies > 10 | copies < 1
  echo "pair_sigma: the deck holds 10 cores, not $&copies"
  quit 1
end
op

* Gain cores: Vio = VREF - vi1 at A1's switching point
let k = 1
while k <= copies
  set reference = "xcore{$&k}.vref"
  set input = "xcore{$&k}.vi1"
  let value = 1e99
  let value = (v($reference) - v($input)) * 1e6
  if abs(value) < 1e98
    echo "vio_uv_$&k = $&value"
  end
  let k = k + 1
end

* A1's gain from the 1 Hz drive
ac lin 1 1 1
let k = 1
while k <= copies
  set output = "xcore{$&k}.vu1"
  let value = 1e99
  let value = mag(v($output))
  if value < 1e98
    echo "a1_$&k = $&value"
  end
  let k = k + 1
end
quit
.endc

.end
