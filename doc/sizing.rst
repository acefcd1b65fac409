Sizing
======

sizing/size.tcl sets the capacitor array and checks the stages of the op-amp against the budgets. It reproduces the derivations of the thesis (Design of a precision operational amplifier based on an extremely compact switched-capacitor architecture) and compares each computed figure with one ngspice run before it writes sizing/sizes.tcl. A comparison outside its tolerance stops the script with a message that names both figures. You run it with::

   make sizing

`make` runs it ahead of every layout. sizing/sizes.tcl is generated and committed. The script rewrites it only when a size changes, so that make draws the layouts again only then, and tests/sizing.test fails when the committed file differs from the one that the run wrote. The layouts of the capacitor array (the unit counts) and of the A1 and A3 pair (the finger size) read it. No sign-off bench reads it yet, because the op-amp benches come later.

The script reads the corners from signoff/amret.limits.toml and the MIM capacitance per area and edge growth from the kit's parameters_cap_nom, _high and _low files, so a unit of 10 um x 10 um is 206.05 fF at tt, 234.06 fF at ss and 180.0 fF at ff. Each ngspice run has a folder of its own in build/sizing/, with the deck from sizing/, a header with the corner's models and parameters, and its log. The decks print their figures as `name = number`, and a missing, empty or garbled figure, an ngspice error or an aborted run stops the script.

Sizes
-----

The figures below are from `make sizing`, run on 2026-12-24, which took 278 s on one thread.

.. list-table::
   :header-rows: 1

   * - Size
     - Value
     - Set by
   * - C1, C2
     - 12 units each, 2.47 pF at tt
     - the offset budget
   * - Ct, Ch, Cf
     - 6 units each, 1.24 pF at tt
     - Cs/Cf = 1
   * - Array
     - plain cap_mim_m3_1 units, 6 x 7 inside a ring of dummies
     - see Plain or stacked array
   * - A1 and A3 input devices
     - 4 fingers of 6 um / 2 um each
     - Vio/A1, and the lag difference with charge-free switches, both met as drawn

Comparisons
-----------

.. list-table::
   :header-rows: 1
   :widths: 24 26 26 12 12

   * - Figure
     - Derivation
     - ngspice run
     - Computed, ngspice
     - Difference (tolerance)
   * - Shared charge, C1 10 x 10 um at 1.3 V and C2 10 x 20 um at 0.5 V
     - Cs Vd with Cs = C1 C2/(C1 + C2) (section 2.5, equation 2.15)
     - sizing/charge_share.sp, two precharged cap_mim_m3_1 joined by amret_tgate_s
     - 109.62 fC, 109.34 fC
     - +0.26 % (2 %)
   * - Finite-gain error, figure 2.7, A = 50 and 200, C1/C2 = 2
     - (1 + C1/C2)/A (section 2.2.1)
     - sizing/finite_gain.sp around a VCVS
     - 0.06, 0.06 and 0.015, 0.015
     - 0.00 % (5 %)
   * - Finite-gain error, figure 2.9, A = 50 and 200
     - (1 + C1/C2)/A^2 (section 2.2.2)
     - the same run
     - 1.2e-3, 1.176e-3 and 7.5e-5, 7.463e-5
     - +2.00 % and +0.50 % (5 %)
   * - DC gain, VCVS stages 20, 20 and 30, Cvi1 = 20 fF
     - A2 (A1^2 + A1 + 1) Cs/(Cs + Cvi1) (section 2.6.1)
     - sizing/dc_gain.sp, the buffer of figure 2.19 at two levels, ideal switches
     - 81.889 dB, 81.889 dB, a rising output (positive A0)
     - 0.00 dB (0.2 dB)
   * - The same with 6 fF from vi1 to vu1
     - Cvi1 + (A1 + 1) Cgd in place of Cvi1
     - the same deck
     - 81.059 dB, 81.058 dB
     - 0.00 dB (0.2 dB)
   * - Sequential-sampling CMRR at 20 kHz and 100 kHz
     - 1/(2 tan(pi f T/2)) (section 2.4.1)
     - sizing/cmrr_sequential.sp, a behavioural buffer with V2 sampled T/2 after V1
     - 30.06, 30.06 dB and 16.06, 16.08 dB
     - 0.00 and -0.02 dB (0.5 dB)
   * - The same, printed form
     - 2/tan(pi f T/2), the last line of section 2.4.1
     - the same runs
     - 42.10, 30.06 dB and 28.10, 16.08 dB
     - +12.04 and +12.02 dB, a listed miss
   * - Offset sigma at Cs = 1.236 pF, tt
     - charge sigma of each switch side from the devices' threshold sigma, and Vio/A1 of the pair
     - sizing/offset_sigma.sp (40 copies of the switch set) and sizing/pair_sigma.sp (4 runs of 10 gain cores)
     - 35.98 uV, 35.42 uV
     - +1.58 % (25 %)
   * - Lag difference, as CMRR at 1 kHz
     - the lag model below, from the operating point of sizing/core_op.sp
     - sizing/lag.sp, the buffer with ideal switches and the schematic gain core
     - tt 86.03, 85.71 dB, ss 85.30, 83.66 dB, ff 84.24, 84.71 dB, fs 86.14, 85.79 dB, sf 85.91, 85.63 dB
     - +0.33, +1.64, -0.47, +0.35, +0.28 dB (2 dB)

The finite-gain error of figure 2.9 is exactly (1 + C1/C2)/(A (A + 1)) when C2's output plate is grounded in phase 1, as the thesis's equation 2.12 takes it, which the run matches to 0.001 %. The thesis's form is 2 % high at A = 50.

The sequential-sampling buffer settles in one period at Cs/Cf = 1, so it reads 1/(2 sin(pi f T/2)). This is 0.03 dB above the derived form at 100 kHz and 0.68 dB at 500 kHz, so the comparison is held to 100 kHz and below. The printed form 2/tan(pi f T/2) is 12.04 dB high (a factor of 4) at every frequency. The script reports it as a listed miss and does not stop.

Offset
------

The offset of the op-amp is the charge that the switches leave each period, over Cs, and Vio/A1 of the A1 and A3 pair. Its mean is set by the phase order and the dummies (doc/design_review.rst). Its sigma is set by the mismatch of the switch devices and of the pair, and the script takes it from the kit's mismatch models in three steps:

1. sizing/device_sigma.sp places 40 copies of each switch device, on with source and drain at vdd/2 (S1, S2, S3) or at A1's switching point (S4, S5, S6), and of a pair finger and a load finger. It prints the threshold sigma of each, and the channel charge per volt of threshold of each switch device.
2. The charge of a side is the threshold sigma times the charge per volt, half of each main device's channel and the whole of each dummy's on that side, summed in quadrature. The sides are counted at these weights:

   .. list-table::
      :header-rows: 1

      * - Side
        - Weight
        - By hand (fC)
        - 40 samples (fC)
      * - vi1 side of S6
        - 1
        - 0.0198
        - 0.0239
      * - t side of S5
        - 1
        - 0.0198
        - 0.0249
      * - t side of S4
        - 1
        - 0.0198
        - 0.0216
      * - a side of S1, c side of S2
        - 1/2
        - 0.0247, 0.0247
        - 0.0213, 0.0240
      * - closing residue of S3
        - 1/2
        - 0.0432
        - 0.0389
      * - a and c sides of S3 at its opening
        - 0
        - 0.0265, 0.0265
        - 0.0232, 0.0238
      * - Weighted total
        -
        - 0.0441
        - 0.0435

3. Vio is sqrt(2) times the input-referred sum of the pair fingers' threshold sigma (over 4 fingers) and the load fingers' (over 8, through the gm ratio of 8 load fingers to 4 input fingers). It is 0.798 mV by hand, and Vio/A1 is 4.70 uV against 3.79 uV over 40 schematic cores.

S3's opening charge is counted at 0, although the plan's table counts the a and c sides of S3 at half weight. When S3 opens, S4 is already open, so vi1 floats and keeps its charge, and S1 and S2 then reset a and c. A review run of the VCVS buffer of sizing/dc_gain.sp with gains of 200, with a charge added at one node and moment at a time, read these weights at OUT: -0.509 on a after S1 opens, +0.500 on c after S2 opens, +0.500 on a during phase 2 (S3's closing residue), 0.000 on a or c just after S3 opens, and 1.006 on vi1 after S6 opens. The t side of S4 read -0.005 there, because a VCVS A1 takes the charge back through Ch while S7 is still closed. A real A1 cannot follow within the 5 ns lead of phi2e, so that side keeps its full weight by reasoning, and it depends on A1's speed. In the switch-set run the closing residue and the two opening charges of S3 add up to zero in every copy, which is charge conservation on a and c, so the opening cannot be counted at half weight beside the residue.

The larger of the hand and the 40-sample figure is used. With a systematic allowance of 50 uV, the smallest array that holds the budget of 170 uV for the mean plus 3 sigma is C1 of 12 units:

.. list-table::
   :header-rows: 1

   * - C1 (units)
     - Cs (pF)
     - 3 sigma (uV)
     - With the allowance (uV)
   * - 4
     - 0.412
     - 321.4
     - 371.4
   * - 8
     - 0.824
     - 161.1
     - 211.1
   * - 12
     - 1.236
     - 107.9
     - 157.9

C1 steps by 4 units, because Ct, Ch and Cf are half of C1 and the common-centroid array can centre one capacitor with an odd count at most. The allowance of 50 uV is the bar that the switch study of step 6 holds the offset without mismatch to.

DC gain
-------

vu1 steps by vi1's phase-1 level between the phases, so the gate-drain capacitance of A1 acts A1 + 1 times at vi1. In the real op-amp, with A1's 6.1 fF of gate-drain capacitance and 253 fF of gate capacitance to its other terminals, this is about 1.3 pF in effect, against Cs = 1.24 pF, and it costs about 6 dB:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss
     - ff
     - fs
     - sf
   * - A1 = A2 at the switching point (V/V)
     - 169.8
     - 154.5
     - 172.8
     - 171.5
     - 167.9
   * - Capacitance at vi1 in effect (fF)
     - 1299
     - 1191
     - 1351
     - 1304
     - 1293
   * - A0 (dB)
     - 127.6
     - 126.1
     - 127.3
     - 127.8
     - 127.3

The dc_gain row asks for 80 dB. What the gain bench of the op-amp reads is set by the charge that S3 leaves at the two levels, not by these stage gains (doc/design_review.rst, Input network on the real stages).

Lag difference
--------------

While C1 and C2 track the inputs in phase 1, the vi1 and vref nodes lag them, and a difference dt between the lags reads as a CMRR of about 1/(2 pi f dt) at 1 kHz. sizing/lag.sp runs two buffers with ideal switches and the schematic gain core, one with +100 mV and one with -100 mV of common mode at 1 kHz, and reads dt from the period means of OUT over the last two of 12 periods, centred on the zero crossing, so that the level term averages out. A positive dt means that the V1 path lags. In a check on 2026-12-24, a resistor of 4 kOhm in series with C2 moved the reading by -9.77 ns against -R C2 = -9.88 ns.

The hand model sums the period mean of OUT from the charge at vi1, vi2 and Ch through one period. Its terms at tt are in ns:

.. list-table::
   :header-rows: 1

   * - Term
     - What it is
     - tt
   * - A1
     - vi1 dips while A1 takes C1's tracking current through Ch, C1 (1 + Cvu1/Ch)/gm1
     - 9.54
   * - A3
     - vref rises while A3 takes C2's, -C2/(gm3 + gds3 + gds of its load)
     - -9.43
   * - vu1
     - vu1 falls by the charge that C1 hands Ch, and vi1 follows through A1's output conductance, (C1/Ch) T/A1
     - 5.89
   * - gate-drain
     - A1's gate-drain capacitance carries that fall into phase 2, (Cgd/Cs)(C1/Ch) T
     - 4.95
   * - input
     - the capacitance at vi1 still holds the vu1 part when S6 opens
     - 1.21
   * - ramp, hold
     - Ct hands over the part of vi1's rise that falls in phase 1, and OUT holds through phase 2
     - 3.74, -9.55
   * - A2
     - A2 has not quite settled when S1 opens, over its loop time constant
     - 1.50
   * - reset
     - A1 closed by Ct and A3 share a slow mode in phase 2, which has not quite settled when S4 opens
     - 0.10

The C1/(gm2 beta2) term of the plan's first estimate, which put A2's closed-loop output resistance in the V1 path, drops out of the period mean of OUT. With the plan's sizes the lag is 7.9 to 10.4 ns against the 16 ns budget:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss
     - ff
     - fs
     - sf
   * - dt by hand (ns)
     - 7.95
     - 8.64
     - 9.77
     - 7.85
     - 8.06
   * - dt from lag.sp (ns)
     - 8.25
     - 10.44
     - 9.25
     - 8.17
     - 8.32
   * - A1 loop in phase 2 (ns)
     - 30.2
     - 42.0
     - 22.5
     - 30.2
     - 30.2
   * - A2 loop in phase 1, 5 pF on OUT (ns)
     - 48.5
     - 61.8
     - 40.0
     - 48.5
     - 48.4

The budget is held to the larger of the two dt figures, and a hand dt of the other sign than ngspice's stops the script, because the dB comparison cannot see it.

With the drawn gates in place of the charge-free switches, the on-resistance of S1 and S2 no longer cancels between the two paths, because C1 settles into vi1 and C2 into A3, and what is left unsettled when phi1s falls reads as lag. The script runs lag.sp with the switch cells of the switch table (sizing/switches_gates.inc) at every corner. These runs drive the common mode at 10 kHz, because the gates' edges leave a few uV of scatter between periods, which read up to 2.5 ns apart at 1 kHz and 0.41 ns at 10 kHz, while the lag is the same:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss
     - ff
     - fs
     - sf
   * - dt with the drawn gates (ns)
     - 14.18
     - 27.45
     - 9.86
     - 14.47
     - 11.24
   * - As CMRR at 1 kHz (dB)
     - 81.0
     - 75.3
     - 84.2
     - 80.8
     - 83.0

At ss this misses the 16 ns budget, though it keeps 5.3 dB on the 70 dB row before extraction, the level term and the crossings. The script lists the miss and does not stop, because the gates are chosen by the switch study of step 6, whose levers are the on-resistance of S1 and S2 and the length of phi1s. The hand model has no term for this settling. The A1 loop time constant in phase 2 is the slow mode that A1 shares with A3 through Cs and Ch. It is 42.0 ns at ss, against the plan's 35 ns, and the A2 loop exceeds its 40 ns everywhere except ff. Neither has a row. They leave e^(-246/42) = 0.3 % of A1's step unsettled when phi2e falls at ss, and about 2 % of A2's when phi1s falls.

These levers were tried with charge-free switches on copies of lag.sp outside the project on 2026-12-24 (dt at tt / ss / ff / fs / sf, ns). None is needed there, and the script does not run them:

.. list-table::
   :header-rows: 1

   * - Lever
     - dt (ns)
     - Cost
   * - A2 at 1.5 times its current
     - 7.80 / 8.90 / 8.07 / 7.72 / 7.90
     - 11.9 uA
   * - A1 and A3 at 1.5 times their current and width
     - 11.40 / 12.50 / 11.58 / 11.30 / 11.50
     - 15.8 uA, worse, because A1's gate-drain capacitance grows
   * - Ct halved to 0.62 pF
     - 10.37 / 12.65 / 10.09 / 10.31 / 10.49
     - none, worse
   * - 3.3 kOhm in series with C2
     - 0.14 / 2.23 / -0.11 / 0.06 / 0.24
     - a poly resistor in the vref path, whose R Cs of 4 ns adds to the settling in phase 2, not tried at the crossings

With 1 pF on OUT in place of 5 pF, the hand model reads 4.36 ns at ss against 7.13 ns (4.3 dB). There OUT, C1, vi1, Ct and vi2 form a slow phase-1 mode of about 85 ns whose share of the phase-1 kick is not derived. This case is the listed miss sizing-lag-light-load. With the bench's 5 pF every corner agrees within 1.64 dB.

Plain or stacked array
----------------------

A cap_mim_m3_2 unit stacked over each cap_mim_m3_1 unit doubles the capacitance in the same place. The script weighs three arrays in order and takes the first that meets the offset, lag and area budgets:

.. list-table::
   :header-rows: 1

   * - Array
     - Cs (pF)
     - 3 sigma (uV)
     - kT/C (nV/rtHz)
     - Lag, worst (ns)
     - Cells (um2)
     - Outcome
   * - plain, C1 of 12 units
     - 1.236
     - 107.9
     - 57.9
     - 10.4
     - 15,017
     - chosen
   * - stacked, the same units
     - 2.473
     - 55.3
     - 40.9
     - 36.3
     - 15,017
     - misses the 16 ns lag budget at ss, and reads 14.7 to 14.8 ns at tt, fs and sf
   * - stacked, half the units
     - 1.236
     - 107.9
     - 57.9
     - 10.4
     -
     - cannot be drawn, because Ct, Ch and Cf of 3 units each all have odd counts

The kT/C figure is the noise that S1 and S2 leave on C1 and C2, kT/C1 + kT/C2 at the input, sampled once a period and held, as a one-sided density of 2 v^2 T. It leaves out A1's white noise and the kT/C frozen on vi1 by S6 and on t by S4 and S5, which count at full weight, so it is not the noise of the op-amp, and no run compares it. The stacked runs of lag.sp take 24 periods, because the doubled capacitors settle more slowly. Cells is the sum of the array, the gain core, the clock generator and the seven gates, 15,017 um2 against the budget of 17,500 um2, which leaves 2,483 um2 for routing.

The supply current is 75.8 uA at worst (ff), the gain core's 61.8 uA from the operating point with the clock generator's 14.0 uA from the clockgen bench, against the budget of 85 uA. A current over the budget stops the script.

Not compared with ngspice
-------------------------

These figures are computed and written, but no run of the script compares them:

* A0 at each corner, whose formula is compared on VCVS stages only, with and without the Miller term.
* The loop time constants. The A1 figure of 30.2 ns at tt agrees with the 30.6 ns that a fit to the vi1 waveform of lag.sp gave in a study on 2026-12-24, outside the script.
* The kT/C noise.
* The supply current, which is the operating point's figure plus the clock generator's.

The comparison of the sequential-sampling CMRR with the patched op-amp at 1 kHz belongs to the sequential_sampling fault (step 8 of the order of work) and is not built yet.

Tests
-----

tests/sizing.test runs lag.sp at tt with 4 kOhm in series with C2 and requires the lag to move by -R C2 within 3 % with the right sign. It also holds the procedures of sizing/sizing.tcl and sizing/derivations.tcl to hand figures: the MIM unit at nominal and high capacitance, the shared charge, both finite-gain errors, both CMRR forms at 1, 20 and 100 kHz, the DC gain with and without Cvi1, the Miller term, the kT/C noise with equal and unequal capacitors in both orders, and the lag model's resistor term. Each tolerance has a case just inside and just past it in both orders, and a missing, garbled or twice-printed figure, an ngspice error, a deck without figures, a missing deck, cell or kit process, and garbled corners or capacitor parameters each stop with an error. The last test fails when sizing/sizes.tcl differs from the committed file or git cannot tell.
