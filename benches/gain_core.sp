* Gain stages and bias at their operating points

* Every loop and holding source below belongs to the testbench. Each path
* is a resistor that alterparam opens (1e15) or closes (1m), in series with
* an inductor that keeps it out of the 1 Hz AC run.
.param rsw=1m rsv=1e15 rh=1e15
.param target=0.9 kservo=300 vbase=0.6
.param hold1=0.6 hold2=0.6 hold3=0

Vdd vdd 0 {vdd}
Ibias vdd ibias 2u
xcore vi1 vu1 vref vi2 out ibias vdd 0 amret_gain_core

* A1 and A2 each closed on itself, for the switching point
Lsw1 vu1 sw1 1e9
Rsw1 sw1 vi1 {rsw}
Lsw2 out sw2 1e9
Rsw2 sw2 vi2 {rsw}

* Servo that sets the input for a given output level
Vtarget tgt 0 {target}
Vbase base 0 {vbase}
Esv1 sv1 base vu1 tgt {kservo}
Lsv1 sv1 sr1 1e9
Rsv1 sr1 vi1 {rsv}
Esv2 sv2 base out tgt {kservo}
Lsv2 sv2 sr2 1e9
Rsv2 sr2 vi2 {rsv}

* Holding sources for the branch currents
Vh1 h1 0 {hold1}
Rh1 h1 vu1 {rh}
Vh2 h2 0 {hold2}
Rh2 h2 out {rh}
Vh3 h3 0 {hold3}
Rh3 h3 vref {rh}

* Small-signal drive of both inputs
Cac1 vi1 ac1 1
Vac1 ac1 0 dc 0 ac 1
Cac2 vi2 ac2 1
Vac2 ac2 0 dc 0 ac 1

.control
set noaskquit

* Switching points, VREF and the total current
op
let value = v(vu1)
set vsw1 = "$&value"
let value = v(out)
set vsw2 = "$&value"
let value = v(vref)
set vref = "$&value"
let value = -i(vdd)
set idd = "$&value"
let value = (v(vref) - v(vu1)) * 1e6
set vio = "$&value"
let value = v(vdd) / 2 - 0.3
set low = "$&value"
let value = v(vdd) / 2 + 0.3
set high = "$&value"
ac lin 1 1 1
let value = mag(v(vu1) / v(vi1))
set a1sw = "$&value"
let value = mag(v(out) / v(vi2))
set a2sw = "$&value"
let vioa1 = $vio / $a1sw
let total = $idd * 1e6
echo "vsw1_v = $vsw1"
echo "vsw2_v = $vsw2"
echo "vref_v = $vref"
echo "vio_uv = $vio"
echo "vio_a1_uv = $&vioa1"
echo "a1_sw = $a1sw"
echo "a2_sw = $a2sw"
echo "idd_ua = $&total"

* Gains at both output levels, set through the servo
*
* The servo starts from the switching point, so that its small gain is
* enough to hold the output within 0.1 mV of its level.
alterparam rsw=1e15
alterparam rsv=1m
alterparam vbase=$vsw1
foreach level $low $high
  alterparam target=$level
  if $level < $high
    set name = low
  else
    set name = high
  end
  reset
  op
  let miss1 = abs(v(vu1) - $level)
  let miss2 = abs(v(out) - $level)
  set miss1 = "$&miss1"
  set miss2 = "$&miss2"
  ac lin 1 1 1
  let a1 = mag(v(vu1) / v(vi1))
  let a2 = mag(v(out) / v(vi2))

  * Print a gain only where the servo reached its level
  if $miss1 < 1e-4
    echo "a1_$name = $&a1"
  else
    echo "A1 missed the $name level by $miss1 V"
  end
  if $miss2 < 1e-4
    echo "a2_$name = $&a2"
  else
    echo "A2 missed the $name level by $miss2 V"
  end
end

* Branch currents: inputs at 0 V, outputs held, A3 held off
alterparam kservo=0
alterparam vbase=0
alterparam rh=1m
alterparam hold1=$vsw1
alterparam hold2=$vsw2
alterparam hold3=0
reset
op
let ia1 = i(vh1) * 1e6
let ia2 = i(vh2) * 1e6
let iref = (-i(vdd) - 2e-6 - i(vh1) - i(vh2) - i(vh3)) * 1e6
let ia3 = $idd * 1e6 - 2 - iref - ia1 - ia2
let ibias = @ibias[current] * 1e6
echo "i_ibias_ua = $&ibias"
echo "i_ref_ua = $&iref"
echo "i_a1_ua = $&ia1"
echo "i_a3_ua = $&ia3"
echo "i_a2_ua = $&ia2"
.endc

.end
