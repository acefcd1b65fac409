Design review
=============

The CDS op-amp is the circuit of figure 2.19 of Design of a precision operational amplifier based on an extremely compact switched-capacitor architecture (the thesis below). It is built from transmission gates, common-centroid MIM arrays and single-stage amplifiers, as AMRET architecture describes (sections The op-amp and Budgets). Its offset and DC gain are set by the charge that the switches leave on vi1 and vi2, and its sign-off must fit a CI run of 60 minutes. Before design work, the plan was worked through with concrete failing cases, and it was changed for every case that held. This page keeps the result, so that you can see why the plan looks as it does and which test holds each fix.

A finding is serious when a binding row of the specification would fail, moderate when a check or a planted fault would pass or fail for the wrong reason, and minor when a figure would be printed or modelled wrongly. Rows R1 to R8 come from the first review of the plan. Rows S1 and S2 come from the second review, which looked at the charge that S5 and the input switches move. Rows P1 to P18 come from the study of the input network and the review after the first landing, from a schematic run of the whole op-amp with real stages and from the review of the changes that this run made. Rows Q1 to Q12 come from the review after the third landing, which measured the cost of simulating the op-amp with a transistor-level clock generator, ran the project's gate at the crossings of the operating range, drew a held-out random set of the new generators and ran the layout check on layouts drawn by the kit's own generators.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 7 33 9 28 23

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The smallest gate that can carry half-size dummies (0.84 um / 0.15 um, dummies of 0.42 um) leaves a charge with a sigma of about 0.03 fC in the tt_mm models. Three sides take it at full weight and three at half weight, about 0.05 fC in all, which is 124 uV at Cs = 0.415 pF. With 26 uV from Vio/A1, 3 sigma is near 380 uV against the 200 uV offset row. Wider gates do not help.
     - Serious
     - Cs is raised to 1.24 pF (C1 = C2 = 12 units, Ct = Ch = Cf = 6 units). The A1 and A3 pair is sized for a Vio/A1 sigma under 10 uV, the area budget is 17,500 um2, and the sizing script sets Cs from a 40-sample run.
     - Not built yet: the offset-sigma comparison of the sizing script (step 5), the offset row on the schematic (step 6) and after extraction (step 7).
   * - R2
     - With V2 sampled T/2 after V1, the CMRR is 1/(2 tan(pi f T/2)), 56.1 dB at 1 kHz. The form printed at the end of section 2.4.1 of the thesis, 2/tan(pi f T/2), gives 68.1 dB, so the sizing comparison would stop and a fault test held to 68.1 dB would fail.
     - Serious
     - The sizing script computes both forms and ngspice decides. The comparison of the printed form is kept as a listed miss with its 12.04 dB difference, and the fault's own test expects 56.1 dB within 1 dB.
     - Not built yet: the CMRR comparison of the sizing script (step 5), the sequential_sampling fault and its test at tt (step 8).
   * - R3
     - a and c float together through phi2, so half of any charge left on them reaches vi1. With a 2:1 gate, half-size dummies and 100 ps edges, that charge changes by about 0.06 fC from 0.6 V to 1.2 V. The gain bench reads the 71 uV between its two levels as gain and gives 78.6 dB (62 dB without dummies on a and c).
     - Serious
     - Dummies are placed on the a and c sides of S1, S2 and S3. The phase order and the nfet to pfet ratio are chosen by a two-level injection run at every corner, which must keep the change that reaches vi1 under 0.01 fC. The plan no longer claims bottom-plate sampling. See also S2.
     - The two-level injection run benches/tgate_inject.sp (step 1), which measures a change of 0.025 fC at tt and up to 0.047 fC at ff on the extracted gate with dummies on both sides (see Transmission gate), so half of it at vi1 still misses 0.01 fC. Not built yet: the dc_gain row on the schematic at every corner (step 6).
   * - R4
     - At 0.24 s of CPU per period of the extracted netlist, cmrr and psrr over 1,040 periods at five corners, noise over 4,040 periods, 40 offset samples and the fault reruns take about 96 CPU minutes, before DRC, LVS, extraction and the other benches. CI must end within 60 minutes on 2 cores. A trnoise step of 1 ns multiplies the time points by 4.5.
     - Serious
     - Sign-off runs short forms of about 540 periods, held once to their full forms within 0.5 dB at tt. The noise bench runs 1,000 periods with a trnoise step of 5 ns or more. A CPU table is measured on the first extracted netlist, and sequential_sampling moves to --release if it does not fit, with its own test at tt kept in CI.
     - Not built yet: the short-form agreement test (step 6), the CPU table (step 7).
   * - R5
     - Section 2.6.1 of the thesis writes A1^2 (1 + 1/A1)^2 where its previous line gives A1^2 + A1 + 1. For stages of 20, 20 and 30 the charge model reads 82.03 dB, not 82.43 dB, and 81.8 dB with 10 fF on vi1, outside a tolerance of 0.5 dB.
     - Moderate
     - The script and the gain method check use A0 = A2 (A1^2 + A1 + 1) Cs/(Cs + Cvi1), with Cvi1 from the netlist and ideal switches, within 0.2 dB.
     - Not built yet: the DC-gain comparison of the sizing script (step 5), the gain method check (step 6).
   * - R6
     - h is reset to VREF in every phi2, so 1 fC left on h moves the offset by under 1 nV, or 15 uV through the gain of A1. A wide_dummy patch on the h-side dummy of S6 would leave the offset row passing, while the same charge on vi1 moves the offset by 1.3 to 1.8 mV.
     - Moderate
     - The architecture gives a table of dummy sides and their weights (section Circuit), and wide_dummy widens the vi1-side dummy of S6.
     - Not built yet: the layout check of dummy sides (step 2), the wide_dummy fault (step 8).
   * - R7
     - ngspice gives the supply's own current a negative sign, and a figure that meets a lone max only by being negative fails.
     - Minor
     - The offset bench prints the drawn current as a positive number.
     - Not built yet: the supply_current row (step 6).
   * - R8
     - A Verilog-A model with a gain-bandwidth of (Cs/Cf) fs / 2 pi gives a 320 kHz buffer, while the circuit is close to a one-period delay with its -3 dB point near 880 kHz.
     - Minor
     - The model's bandwidth is set from the measured buffer.f3db_khz, and the agreement test compares bandwidth too.
     - Not built yet: the Verilog-A agreement test (step 9).
   * - S1
     - Second review, case 1. S5 carries dummies on its vi2 side only. The part of its channel charge that goes to t when it opens is reset into vu1 by S4, and at the next closing the channel takes its whole charge from t and vi2 together. So Cf loses charge every period, and the dummy on vi2 cancels none of it, because it gives back at closing what it took at opening. As planned, S5 pumps 0.23 fC per period at tt (186 uV of input offset) and up to 0.36 fC at ff, beyond the whole offset budget.
     - Serious
     - S5 is drawn as amret_tgate_s, with dummies on both sides, which brings the pump to 0.0085 fC or less at every corner. The t side of S5 takes full weight in the table of dummy sides, and its vi2 side none.
     - benches/s5_pump.sp, rows s5_loss_* and s5_offset_* (see Second review). Not built yet: the layout check of dummy sides (step 2), the offset row on the schematic (step 6) and after extraction (step 7).
   * - S2
     - Second review, case 2. When S5 and S6 open first (on phi1e), vi1 is already isolated as S1 and S2 open, and the charge that they leave on a and c moves into vi1 when S3 joins a and c. It cancels between a and c only if S6 stays closed until A1 has moved it into Ch. Opening S1 and S2 100 ns early brings their own change to 0.006 fC or less, but the other gates add a change of their own, and the whole network changes by 0.030 to 0.216 fC in that order.
     - Serious
     - None yet. Order a (S5 and S6 first) meets 0.01 fC at tt only, and order b at no corner. The study in Transmission gate nfet to pfet ratio finds no pfet width that meets it at every corner. The phase order and the gate sizes of S1, S2 and S3 stay open, with the rule below, until a change passes it.
     - benches/input_network.sp, rows input_order_* (see Second review), and benches/tgate_inject.sp (step 1). Not built yet: the buffer form of the run and the dc_gain row at every corner (step 6).

Changes to the plan
-------------------

The cases that held change the plan as follows. Everything else in the architecture stands.

Switch cells
   S5 is drawn as amret_tgate_s, with dummies on both sides. Its t side takes full weight in the table of dummy sides, because t is reset into vu1, and its vi2 side none, because a dummy there gives back at closing what it took at opening. So three sides still take full weight (the vi1 side of S6, the t side of S4 and the t side of S5), as the offset budget counts them. The switches use these cells:

   .. list-table::
      :header-rows: 1

      * - Switch
        - Cell
        - Dummies on
      * - S1, S2
        - amret_tgate_a
        - a, c
      * - S3
        - amret_tgate_u, main devices as unit fingers (see Input network on the real stages)
        - both sides
      * - S5
        - amret_tgate_s
        - both sides
      * - S4
        - amret_tgate_a
        - t
      * - S6
        - amret_tgate_a
        - vi1
      * - S7
        - amret_tgate_n
        - none

   The layout check expects exactly these sides.

Charge on a and c
   a and c float together through phi2, so the charges that S1 and S2 leave add. vi1 receives Cs (V2 - V1) + C1 (qa + qc) / (C1 + C2), so what must not change with the input level is the sum qa + qc, not the difference that the Phases section of the architecture names.

Phase order
   The phase order is chosen by the input-network run (benches/input_network.sp), which holds every switch as its gate cell, biases A1, A2 and A3 at their switching point and gives them the input capacitance of their devices. It must keep the change between vdd/2 - 0.3 V and vdd/2 + 0.3 V that reaches vi1 under 0.01 fC at every corner, after extraction of the gates, and the decision is taken in the buffer arrangement with the gain bench's readout, once that bench exists (step 6). The single-gate run (benches/tgate_inject.sp) stays as the characterisation of the gate. Until an order passes, the clock generator stays on the pending list with this rule.

Gate layout
   The gate pads of the nfet and pfet rows face each other, so that the clock wiring stays between the rows and clear of the A and B stripes. Each clock runs as a pair of wires interleaved about the main gates, with grounded shields outside the bundle. Magic's extraction couples a wire to stripes several um away, and a side that sees more of one clock than of the other keeps a charge that no dummy cancels. Every gate size that the sizing script picks must hold each dummied side's coupling to CK and to CKB within 0.01 fF (tests/coupling.test).

Second review
-------------

Both cases of the second review are testbenches that instantiate the extracted gate cells and model the amplifiers as VCVS stages biased at the switching point of A1 (0.7 V, the input level at which a 4 um / 1 um nfet at 8 uA gives a mid-supply output at tt), with the gate capacitance of their input devices (21 fF for A1, 63 fF for A2). Each bench runs 10 clock periods of start-up and reads the drift of OUT over the next 20, as Cf times the drift per period. You can repeat them with:

.. code-block:: sh

   signoff sim signoff/studies.toml s5_pump
   signoff sim signoff/studies.toml input_network

The figures below were printed by these two commands on 2026-12-23 (ngspice-45, extracted gates, every corner). s5_pump took 89 s of CPU for the five corners and input_network 710 s.

Case 1, S5 pump
~~~~~~~~~~~~~~~

In benches/s5_pump.sp, Ct is held at vi1 by a source at the switching point, and S4 (amret_tgate_a with its dummies on t) resets t to vu1, which sits at the same level in steady state. A2 has a gain of 1000 and an output resistor that gives a loop time constant of about 40 ns in phi1 with 5 pF on OUT. Five copies differ only in S5. A negative loss means that Cf gains charge, and the offset is the loss over Cs = 1.24 pF.

.. list-table::
   :header-rows: 1

   * - S5, loss per period (fC)
     - tt
     - ss
     - ff
     - fs
     - sf
   * - dummies on vi2 (as planned)
     - -0.231
     - -0.064
     - -0.362
     - -0.136
     - -0.304
   * - dummies on t
     - -0.0009
     - -0.0063
     - -0.0048
     - -0.0005
     - -0.0017
   * - dummies on both sides
     - -0.0016
     - -0.0085
     - -0.0042
     - -0.0013
     - -0.0021
   * - no dummies
     - -0.231
     - -0.063
     - -0.364
     - -0.136
     - -0.304

The case holds at every corner. The dummy on vi2 changes the loss by under 0.002 fC, while a dummy on t removes it. As planned, S5 would leave 186 uV of input offset at tt and 292 uV at ff.

Case 2, input network
~~~~~~~~~~~~~~~~~~~~~

benches/input_network.sp contains the network of figure 2.19 of the thesis up to Cf, with the capacitors and switch cells of the changed plan. A1 and A3 have a gain of -120 and a loop time constant of about 35 ns in phi2 (the bench prints its reading), and A3 holds vref at the switching point. INP and INN are tied to vdd/2 - 0.3 V in one copy and to vdd/2 + 0.3 V in another, so any difference between the two is injection. Order a opens S5 and S6 on phi1e, 5 ns before S1 and S2. Order b opens S1 and S2 100 ns before S5 and S6. A second set of copies keeps S1 and S2 as gates and makes every other switch ideal.

.. list-table::
   :header-rows: 1

   * - Change between levels (fC)
     - tt
     - ss
     - ff
     - fs
     - sf
   * - order a
     - 0.0047
     - -0.0325
     - 0.1166
     - -0.0296
     - 0.0378
   * - order b
     - 0.0845
     - 0.0300
     - 0.2161
     - 0.0588
     - 0.1081
   * - order a, S1 and S2 alone
     - -0.0890
     - -0.0681
     - -0.1224
     - -0.0968
     - -0.0826
   * - order b, S1 and S2 alone
     - 0.0020
     - -0.0001
     - 0.0058
     - 0.0028
     - 0.0008

The case holds for S1 and S2, whose own change order b removes. With every gate in place, order a meets 0.01 fC at tt only and order b at no corner, so the figures decide no order yet. At ff, order a's 0.117 fC is 94 uV at the input, which by itself would read as a DC gain of about 76 dB in the gain bench.

A first version of both benches biased A2 at vdd/2, gave the stages no input capacitance and drew S5 as planned. It ranked the two orders the other way (-0.104 fC for order a and 0.091 fC for order b at tt on the schematic gates) and gave the S5 pump as 0.051 fC. The review below found this, and the figures above replace those.

Review of the changes
---------------------

The changes to the plan were reviewed apart from their design. The review started from the requirements, the architecture and the section Changes to the plan, and worked concrete cases with plain ngspice runs of the gate cells and with extractions of other gate sizes. It returned eight findings, each listed here with what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 44 10 40

   * - Row
     - Finding
     - Severity
     - Done
   * - F1
     - The input-network run biased A2 at vdd/2 and gave A1 no input capacitance. With A2 at its switching point and 21 fF on vi1, the ranking of the two orders turned round.
     - Moderate
     - Fixed in both benches. The figures above come from the corrected benches.
   * - F2
     - The run still drew S5 with dummies on vi2 only, not from the changed table.
     - Moderate
     - Fixed. S5 is amret_tgate_s in benches/input_network.sp.
   * - F3
     - Reading the charge from the drift of OUT with INN on an ideal source is not what the gain bench sees, and in the buffer arrangement the ranking of the orders turned round again on the review's corrected model. A positive change makes A0 negative, which the gain bench must report as a failure.
     - Moderate
     - Still open. The rule now takes the decision in the buffer arrangement with the gain bench's readout, which is built in step 6. The clock generator's pending row keeps the rule.
   * - F4
     - The rule named no corners, and its levels were fixed at 0.6 V and 1.2 V. On the review's corrected model, order a met 0.01 fC at tt and missed at ff and sf.
     - Moderate
     - Fixed in the rule (every corner, vdd/2 +- 0.3 V, after extraction) and in the bench, whose levels now follow vdd. The corner table above shows the same.
   * - F5
     - The table of weights still gave S5's vi2 side full weight, and the offset budget's count of full sides rested on it.
     - Minor
     - Fixed in Changes to the plan: the t side is full, the vi2 side none, and the count stays three.
   * - F6
     - The S5 figure came from a deck that held vi1 on an ideal source with vi2 at vdd/2. With vi2 and vu1 at A2's level the planned S5 pumps about 0.25 fC.
     - Minor
     - Fixed in benches/s5_pump.sp, which now reads 0.231 fC at tt.
   * - F7
     - The interleaved, shielded clock wiring balances the planned size within 3 aF, but a gate of 0.5 um length is out of balance by 23 and 33 aF, and a pfet of 0.84 um or a gate of 1.68 um / 3.36 um by about 4 aF.
     - Minor
     - Listed. tests/coupling.test holds these sizes too, and the 0.5 um gate is a listed miss until the wiring follows the stripes.
   * - F8
     - The Phases section of the architecture says that equal charges on a and c cancel. They add, as vi1 receives C1 (qa + qc) / (C1 + C2).
     - Minor
     - Fixed in Changes to the plan (Charge on a and c).

Gain stages and bias
--------------------

The gain core (doc/gain_core.rst) departs from the plan's branch table. The load mirror is one common-centroid row of two-finger units, where only the reference can have an odd count, so A1 and A3 carry 16 uA (4 units) instead of 13 uA, and A2 24 uA (6 units). The A1 and A3 pair is 4 fingers of 6 um / 2 um for each device, with load fingers of 2 um / 3 um, sized for a Vio/A1 sigma under 10 uV. The change was reviewed apart from its design. The review started from the requirements, the architecture and the changed sizes, and ran the schematic core in ngspice at the five corners and at the crossings, alone and inside a whole op-amp with ideal capacitors, the plan's phases, and either ideal switches or the project's schematic gate cells (S3 drawn as amret_tgate_s, not as unit fingers). Its runs were made on 2026-12-23 in a folder of its own outside the project. It did not run the extracted core, the unit-finger S3, a real clock generator, noise, or mismatch at sf, fs and the crossings.

.. list-table::
   :header-rows: 1
   :widths: 6 44 10 40

   * - Row
     - Finding
     - Severity
     - Done
   * - G1
     - At the slow and cold crossing (ss, 1.62 V, -40 C) amret_tgate_a conducts poorly near mid-supply, 385 kOhm at 0.81 V and 738 kOhm at 0.91 V, a time constant of 1 to 1.8 us with C1 against the 240 ns that phi1s is high. The whole op-amp with real gates reads 43.8 dB CMRR there, and 81.3 dB with ideal switches, so the stages are not the cause.
     - Serious
     - Open. It belongs to the switches and the input network (step 4 of the order of work) and to the crossings, whose pending row bench:crossings stays listed. Low-Vt devices, a wider pfet or boosted gate drive are the levers named.
   * - G2
     - The 16 ns lag difference of the V1 and V2 sampling paths is met with ideal switches except at ss (14.2 / 16.0 / 13.9 / 14.2 / 14.3 ns at tt / ss / ff / fs / sf), better than the plan's doubled pair. The larger A1 gate costs about 1.8 ns. With the gate cells as S1 and S2 it reads 18.2 / 20.1 / 13.9 / 15.0 / 17.5 ns (CMRR 76.1 to 80.4 dB in the short form, 77.6 dB in the full form at ss), so the 70 dB row still holds but the budget is missed. A 5.7 kOhm resistor between vref and C2 gave 6.8 ns and 83.8 dB at ss in one case.
     - Moderate
     - Open for the sizing script, which checks the lag with ngspice (step 5). The resistor must still be run at fs, sf, the crossings and against the settling of phi2.
   * - G3
     - A1's loop time constant in phi2 is 30.7 ns at tt and 37.2 ns at ss with ideal switches, and 50.9 ns at ss with the gate cells, against the plan's 35 ns. About 0.9 % is left unsettled when phi2e falls, and no row fails. A2's loop in phi1 with 5 pF reads 47 to 55 ns, over its 40 ns budget but under the 72 to 89 ns that the plan records.
     - Minor
     - Listed here. The budget is to be set from these figures when the sizing script runs.

The review found the rest sound. Every device of the core stays in saturation at both output levels at every corner and crossing that it ran, the smallest margin being 0.144 V on the NMOS mirror at ss, 1.62 V, -40 C. The core draws 59.5 to 62.6 uA, IBIAS included, which leaves room for the clock generator within the plan's 70 uA. The bias chain starts from 0 V, and the buffer settles within 10 uV in 9 to 11 periods from either rail at tt, ss and ff. A diode drawn at a quarter width draws 156 to 258 uA, so the bias_missized fault will be caught. The Vio/A1 sigma over 40 samples is 4.95 / 5.53 / 4.84 uV at tt / ss (1.62 V, 125 C) / ff (1.98 V, -40 C) on the schematic, against 5.21 uV at tt on the extracted core.

Review after the first landing and the feasibility run
------------------------------------------------------

The input network was first studied on the extracted gate cells with behavioural stages, and the plan as changed by that study was then reviewed apart from its design (rows P1 to P8). Next, the whole op-amp was simulated at schematic level with real stages (a 2 uA bias chain and common-source stages with current-source loads), the switch cells of the changed table, ideal capacitors and an ideal clock, at tt, ss and ff and with 40 mismatch samples at four corners (rows P9 to P12). The changes that this run made were reviewed in turn with its decks, which found the magnitude rule, the fixed-common-mode row and the rate term 1/(2 pi f dt) sound and the offset and gain holding with the phi1 edges 1.6 ns apart, swapped or staggered at rise, and which returned rows P13 to P18.

.. list-table::
   :header-rows: 1
   :widths: 7 33 9 28 23

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With every other switch ideal, S3 by itself moves the charge at vi1 by 0.55 fC at tt and 0.59 fC at ff per 0.6 V of input level, and S4, S5, S6 and S7 by themselves by less than 1e-8 fC. As long as S4 is closed, the part of the opening charge of S3 that lands on a passes through C1 into Ct and then to Cf. With every gate in place the better order of S2 reads 0.030 to 0.216 fC, which is 94 to 174 uV of buffer error at Cs = 1.24 pF and up to 6 dB below the gain row.
     - Serious
     - S4 opens first, on phi2e, 5 ns before phi2 falls. The whole network then changes by 0.021 to 0.037 fC at the five corners.
     - The study Input network on the real stages, below, at every corner (benches/network_orders.sp). On the real stages S4 on phi2e moves the change by 0.004 fC or less.
   * - P2
     - With S4 opening first, the closing of S3 is left, while a and c float. The 0.42 um dummy nfet is in the 0.42 to 0.52 um bin of the PDK models and the 0.84 um main nfet in the 0.84 to 1.0 um bin. Their channel charges follow different curves and cancel only about 96 % of the change with level, and a schematic run of S3 alone reads 0.002 to 0.065 fC.
     - Serious
     - The main devices of S3 are drawn as two fingers of the dummy width (amret_tgate_u). S3 alone then reads 0.007 to 0.010 fC, and the whole network at most 0.027 fC in magnitude with a 5 ns lead (schematic gates, behavioural stages), about 9 dB over the gain row. The 0.01 fC target is still missed at ss and fs.
     - amret_tgate_u, with its injection rows inject_unit_* in signoff/tgate_benches.toml and its clock coupling in tests/coupling.test. The study Input network on the real stages, below, where the unit-finger S3 lowers S3's own change at ff from 0.049 to 0.007 fC, and the chosen network with it holds the buffer's error under 50 uV at every corner.
   * - P3
     - The locked dc_gain row reads the gain from the error of the unity-gain buffer at two output levels. With INP held at vdd/2 instead, the charge on a and c is equal at both levels, so a network that changes by 0.117 fC per 0.6 V reads about 120 dB and passes, although the locked method gives 76 dB. The CMRR row does not catch it either, because 70 dB at 100 mV of common mode allows 0.235 fC per 0.6 V.
     - Serious
     - The gain row stays as locked, and the fixed-common-mode gain is printed beside it as a measured figure. The input network is held to 8 uV of buffer error (0.01 fC) as its target and to 60 uV (0.074 fC) as the limit of the gain row.
     - Not built yet: the gain bench (step 6), the input-network run on the real stages (step 4).
   * - P4
     - Open loop, the op-amp integrates once per period with a leak of 1/A0. An ideal integrating servo on INN adds a second integrator, and the ringing decays with a time constant of 2 A0/fs however fast the servo is, 12.6 ms (25,000 periods) at 82 dB and about 1 s at 120 dB. With a servo of 1,000 periods the ringing leaves about 9.5 mV on the input difference, where 120 dB must resolve 0.6 uV.
     - Serious
     - The fixed-common-mode figure uses proportional feedback from a VCVS that exists only in the bench, INN = vdd/2 + (OUT - Vtarget)/G with G from 20 to 100, and runs about 15 G periods at each level. See also P17.
     - Not built yet: the gain method check on VCVS stages (step 6).
   * - P5
     - phi1s must fall a lead ahead of phi1, so phi1 lags CLK by the whole lead, made of cell delays. 80 cells of sky130_fd_sc_hd__dlygate4sd3_1 give 31.9 ns, draw 3.9 uA at 2 MHz and cost 3.8 s of CPU per clock period in ngspice, against 0.24 s per period planned for the whole op-amp. With a lead of 20 to 100 ns the CMRR and PSRR short forms alone would take about 5 CPU hours.
     - Serious
     - The lead is a few ns. It only has to keep S6 closed while S1 and S2 open, and a behavioural run put 0.08 % to 0.9 % of their charge on Cf for leads of 3 to 100 ns. The CPU per period of the generator is measured when it is built.
     - The study Input network on the real stages, below, with a lead of 5 ns. Not built yet: the clock generator and its bench (step 4), with the pending row library:clockgen.
   * - P6
     - V1 is now sampled at the fall of phi1s. A patch that samples V2 at the fall of phi2 puts the two T/2 plus the lead apart, and 1/(2 tan(pi f D)) falls from 56.1 dB to 55.4 dB at a lead of 20 ns and to 53.2 dB at 100 ns, outside the 1 dB of the fault's test.
     - Moderate
     - The fault's test predicts the CMRR at the spacing D measured between the two sampling edges of the patched netlist.
     - Not built yet: the sequential_sampling fault and its test at tt (step 8).
   * - P7
     - The closing residue of the unit-finger S3 comes from its whole main channel and both dummies, all 0.42 um nfets with a threshold sigma of 60 mV, about 0.056 fC at half weight. It was not counted. With it the total sigma grows from about 0.058 fC to 0.063 fC, and 3 sigma from 130 uV to about 155 uV at Cs = 1.24 pF.
     - Moderate
     - The offset budget counts it, and the 40-sample run of the sizing script takes S3 as drawn, with S4 on phi2e, before it sets Cs.
     - Not built yet: the offset-sigma comparison of the sizing script (step 5).
   * - P8
     - The sign-off drc leaves antennas aside, while vi1 and vi2 join the gates of A1 and A2 to the met4 above large MIM plates. The Magic antenna rules of the PDK have no rule for the MIM plate, so a plate counts only through the met4 above it.
     - Moderate
     - Magic's antennacheck is run with the PDK rules on every layout. The locked pending row check:antenna stays listed until it is.
     - Not built yet: the antenna check on the op-amp layout (step 7). check:antenna is on the pending list.
   * - P9
     - With one gate real at a time, S5 alone leaves 175 uV of offset at ff and S6 alone 316 uV (80 and 176 uV at tt). Opening on one edge they cancel at tt and ss (23 and -24 uV) but leave 194 uV at ff and 116 uV at sf without mismatch, so the offset row cannot hold once mismatch adds about 100 uV at 3 sigma. S6 first leaves 192 uV. S5 together with S1 and S2 leaves -54 uV, but the buffer error then changes by 88 uV between the levels of the gain bench at ff (76.7 dB).
     - Serious
     - S5 gets its own phase, phi1e, which falls 2.5 ns after phi1s and 2.5 ns before phi1. The offset reads -11 / 20 / -36 uV and the gain 86.0 / 91.1 / 85.5 dB at tt / ss / ff.
     - The study Input network on the real stages, below, which does not reproduce the 194 uV with extracted cells (39.1 uV at mid-supply at ff, row N1), but finds the one-edge order 58.2 uV at the high level at ff in the buffer and sensitive to skew, while S5 on phi1e holds 49.4 uV. Not built yet: the offset rows (step 6).
   * - P10
     - At 1 kHz the common-mode error at the output lies 63 to 87 degrees from the common-mode sine, so it follows the rate of change of the input, and it remains with every switch ideal. It acts as a difference of 25 to 40 ns between the sampling instants of V1 and V2, from the unequal lags of vi1 and vref while C1 and C2 track. With the planned stages the short form reads 71.9 / 69.2 / 75.7 dB at tt / ss / ff, and the full form 68.3 dB at ss. No budget held this term. See also P15.
     - Serious
     - The lag difference gets a budget of 16 ns (80 dB), held by the sizing script with ngspice. Doubling A1 and A3 read 79.1 / 78.4 / 80.3 dB in the short form, for 12 uA more and about 4 dB less gain at ff. Matching the two lags may cost less.
     - Not built yet: the lag comparison of the sizing script (step 5), the cmrr row (step 6). See also G2.
   * - P11
     - The buffer error grew with level at every corner (17 to 32 uV per 0.6 V), so dVout / (dVin - dVout) is negative, about -19,000. Failing a negative A0 would fail a buffer accurate to 30 ppm, while a bare magnitude could hide a low open-loop gain that a common-mode error of opposite sign cancels.
     - Moderate
     - The row takes the magnitude, and the bench prints the sign of the slope. The fixed-common-mode open-loop gain becomes a row of the project configuration, which must be positive and at least 80 dB.
     - Not built yet: the gain bench and its method check (step 6).
   * - P12
     - With 5 pF the loop time constant of A2 in phi1 is 72 to 89 ns against 40 ns in the budget, so OUT is 95 to 98 % settled when phi1s falls. The buffer peaks by 0.8 dB near 200 kHz and overshoots at start-up, but its -3 dB point is still 555 to 630 kHz against the 100 kHz row.
     - Minor
     - The budget records the figure, and the settling and bandwidth benches print the peaking.
     - Not built yet: the bandwidth and settling benches (step 6). See also G3.
   * - P13
     - With the planned stages the CMRR short form reads 0.9 dB high at ss (69.2 dB against 68.3 dB in full) and 0.6 dB low at tt (71.9 dB against 72.5 dB). A design at 69.3 dB in full at ss would read about 70.2 dB in sign-off and pass the cmrr row wrongly, which an agreement test at tt alone cannot see.
     - Serious
     - Every short form is compared with its full form at every sign-off corner. Where it reads more than 0.5 dB high, the project limits tighten the bar by the difference, or the short form is made longer.
     - Not built yet: the short-form agreement test (step 6).
   * - P14
     - The 1 kHz error on vref is C2 dV2/dt through 1/gm of A3, which a shunt capacitor leaves unchanged. With 2.5 pF and 10 pF from vref to ground, ss went from 69.2 dB to 68.8 dB and 68.1 dB.
     - Moderate
     - The capacitor example was dropped. The budget is met through gm or by matching the driving resistances of the two paths, shown in ngspice.
     - Not built yet: the lag comparison of the sizing script (step 5). See also G2.
   * - P15
     - 69.2 dB at ss is a lag difference of 55 ns, not 25 to 40 ns. The doubled pair reads 79.1 / 78.4 / 80.3 / 82.5 / 77.0 dB, which is 17.7 / 19.1 / 15.4 / 11.9 / 22.5 ns at tt / ss / ff / fs / sf, over the 16 ns budget at tt, ss and sf. The branch table still gave A1 and A3 8 uA.
     - Moderate
     - The figures, the branch table and the current budget were corrected. The sizing script sizes A1 and A3 at sf, which needs about 1.4 times less lag.
     - Not built yet: the sizing script (step 5).
   * - P16
     - Once the magnitude is reported, a bench that computes dVout - dVin or swaps its two levels still reads 82.0 dB on the VCVS stages, and only the printed sign of the slope is inverted.
     - Moderate
     - The method check also expects a falling error (a positive signed A0) on the VCVS stages. A second case with a known level term larger than 1/A0 must read a rising error with the magnitude of the hand formula.
     - Not built yet: the gain method check (step 6).
   * - P17
     - The proportional loop of P4 settles with a time constant of G periods. At G = 100, with 15 G periods per level at five corners, the row adds about 15,200 periods, 61 CPU minutes at 0.24 s per period, which with the rest exceeds the CI limit. It was not in the CPU budget.
     - Moderate
     - G is 20, and each level starts from OUT at its target and runs about 8 G periods. The row is entered in the CPU table.
     - Not built yet: the CPU table (step 7).
   * - P18
     - sky130_fd_sc_hd__dlygate4sd3_1 gives 0.38 ns at tt and 0.245 ns at ff, so a gap of 2.5 ns at tt shrinks to 1.6 ns at ff. At ss its hvt pfet fails the model check of ngspice and runs only with the check turned off, where it reads 0.33 to 0.38 ns, no slower than tt.
     - Minor
     - The gaps are sized at ff, and the caveat on ss is written down with the figures of the clock generator.
     - Not built yet: the clock generator's bench (step 4), with the pending row library:clockgen.

Input network on the real stages
--------------------------------

The phase order, the leads and the S3 cell were chosen from the input network of figure 2.19 of the thesis run on the extracted gain core (amret_gain_core), the extracted capacitor array (amret_capcc_opamp) and every switch as its extracted gate cell. Each copy is open loop, with INP and INN tied to vdd/2 - 0.3 V in one copy and to vdd/2 + 0.3 V in the other, so any difference between the two is injection. The phases have ideal edges of 1 ns with the gaps that the clock generator can hold at ff: phi1s, phi1e and phi1 fall 2.5 ns apart, phi2e falls 5 ns before phi2, and every phi1 edge is 2 ns from every phi2 edge. Both stages are closed on themselves by ideal switches until 100 ns, which sets vi1 and vi2, and the first sample follows at 120 ns.

The charge at vi1 is read from the drift of OUT over periods 4 to 14. OUT moves by q/Cf each period, and Cf equals Cs, so the drift per period is the buffer error V(OUT) - V(INP) that the network would leave (the offset columns), and the charge is given at the nominal Cs of 1.24 pF. The drift over periods 4 to 9 and over 9 to 14 agree within 0.0001 fC in every run, so 4 periods of start-up are enough.

.. list-table::
   :header-rows: 1

   * - Deck
     - Cases
     - Corners
   * - benches/network_orders.sp
     - order b, then S4 on phi2e, then S3 as amret_tgate_u, then S5 on phi1e
     - all
   * - benches/network_phases.sp
     - S4 on phi2e with S5 or S6 opening first, with either S3 cell
     - all
   * - benches/network_levers.sp
     - the planned network with S1 and S2, or S1 to S6, as amret_tgate_u
     - all
   * - benches/network_s7.sp
     - three networks with dummies on the h side of S7
     - all
   * - benches/network_breakdown.sp
     - the planned network with every switch ideal but the named ones
     - tt, ff
   * - benches/network_one_edge.sp
     - the network with S5 and S6 on one edge, with every switch ideal but the named ones
     - ff
   * - benches/network_check.sp
     - the readout checks below
     - tt
   * - benches/network_step.sp
     - the planned network with a largest time step of 0.5 ns
     - tt

The decks are written by benches/network_decks.py, and tests/network_decks.test fails when a committed deck differs from what it writes. The shared network and the phases are in benches/network.inc. You run every study with `make studies`, or one with, for example:

.. code-block:: sh

   signoff sim signoff/studies.toml network_orders

Checks of the readout
~~~~~~~~~~~~~~~~~~~~~

With every switch ideal, the network leaves -4.1 uV at both levels at tt and no change between them (under 1e-8 fC). A known charge of 0.1 fC driven into vi1 early in each phi2 (1 nA for 100 ns) reads 0.1152 fC above that copy, 15 % high. The excess is the capacitance of the t node itself (the bottom plate of Ct and the junctions of S4 and S5), which follows vu1 down in phi2 and draws its share from vi2 when S5 joins them. The signal that the op-amp integrates is scaled too, by 1.074 per period (review row N3 below), so the drift figures below are about 7 % above the buffer error at the same instant, and the charges about 15 % above the charge at vi1. A largest time step of 0.5 ns in place of 5 ns changes the planned network's charges by under 0.0003 fC at tt.

The planned network with VCVS stages and ideal capacitors, the form of the second review, reads -0.0172 and -0.0266 fC at tt, a change of -0.0094 fC, against 0.0220 and -0.0032 fC (a change of -0.0252 fC) on the real stages. The sign of the change agrees and the size does not, because the VCVS stages have no input devices of the real size, no A2 of the real gain and no parasitics of the array.

Orders and cells
~~~~~~~~~~~~~~~~

The table gives the change between the levels in fC, and the largest offset of either level over the five corners. The limits are 0.074 fC for the change (60 uV of buffer error, the most that leaves 80 dB in the dc_gain row) and 50 uV for the offset, and the target for the change is 0.01 fC. Figures from `signoff sim signoff/studies.toml` with each deck on 2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 10 10

   * - Case (change in fC)
     - tt
     - ss
     - ff
     - fs
     - sf
     - Offset (uV)
   * - order b: S4 on phi2, S3 as amret_tgate_s, S5 and S6 on phi1
     - 0.0120
     - -0.0245
     - 0.0348
     - -0.0041
     - 0.0143
     - 35.0
   * - S4 on phi2e, S5 and S6 on phi1 (one edge)
     - 0.0110
     - -0.0247
     - 0.0311
     - -0.0045
     - 0.0125
     - 32.8
   * - S4 on phi2e, S3 as amret_tgate_u
     - -0.0155
     - -0.0306
     - -0.0114
     - -0.0242
     - -0.0110
     - 59.4
   * - S4 on phi2e, S3 as amret_tgate_u, S5 on phi1e (the plan)
     - -0.0252
     - -0.0466
     - -0.0083
     - -0.0406
     - -0.0155
     - 52.5
   * - S4 on phi2e, S5 on phi1e
     - 0.0013
     - -0.0407
     - 0.0341
     - -0.0209
     - 0.0081
     - 58.5
   * - S4 on phi2e, S6 on phi1e, S5 on phi1
     - -0.0383
     - -0.0468
     - -0.0258
     - -0.0540
     - -0.0297
     - 60.2
   * - the same with S3 as amret_tgate_u
     - -0.0648
     - -0.0527
     - -0.0683
     - -0.0737
     - -0.0532
     - 78.1
   * - the plan with S1 and S2 as amret_tgate_u
     - -0.0244
     - -0.0440
     - -0.0074
     - -0.0390
     - -0.0153
     - 48.3
   * - the plan with S1 to S6 as amret_tgate_u
     - -0.0296
     - -0.0486
     - -0.0103
     - -0.0548
     - -0.0168
     - 62.8
   * - S4 on phi2e, S7 as amret_tgate_a
     - 0.0110
     - -0.0247
     - 0.0312
     - -0.0046
     - 0.0126
     - 62.0
   * - S4 on phi2e, S3 as amret_tgate_u, S7 as amret_tgate_a
     - -0.0155
     - -0.0305
     - -0.0113
     - -0.0243
     - -0.0109
     - 49.9
   * - the plan with S7 as amret_tgate_a
     - -0.0252
     - -0.0465
     - -0.0083
     - -0.0406
     - -0.0154
     - 57.9

The charge at each level of the one-edge network (S4 on phi2e, S3 as amret_tgate_s, S5 and S6 on phi1), in fC with the drift in uV:

.. list-table::
   :header-rows: 1

   * - Level
     - tt
     - ss
     - ff
     - fs
     - sf
   * - vdd/2 - 0.3 V
     - 0.0018 (1.4)
     - -0.0072 (-5.8)
     - 0.0096 (7.7)
     - -0.0106 (-8.5)
     - 0.0087 (7.0)
   * - vdd/2 + 0.3 V
     - 0.0128 (10.3)
     - -0.0319 (-25.7)
     - 0.0407 (32.8)
     - -0.0151 (-12.2)
     - 0.0212 (17.1)

On the real stages, S4 on phi2e changes the figures by 0.004 fC or less. The unit-finger S3 moves the change by -0.020 to -0.042 fC at every corner, which lowers it at ff and sf and raises it at tt, ss and fs, and it moves the offset at the high level by -25 uV at ss and -47 uV at fs. Opening S5 on phi1e, while S6 is still closed, raises the offset at ff from 32.8 to 58.5 uV and the change at ss and fs, and opening S6 first is worse at every corner. A likely path, which these runs do not separate, is that while S6 is closed, vi1 is held by the A1 and Ch loop, so the charge that S5 leaves on t moves Ct's other plate and reaches vi1. With S5 and S6 opening on one edge, vi1 floats as t takes the charge, and the charge stays on t, which S4 resets into vu1. Dummies on the h side of S7 move every offset by +10 to +29 uV. They bring the unit-finger network to 49.9 uV, 0.1 uV inside the limit, and take the one-edge network past it.

One gate at a time
~~~~~~~~~~~~~~~~~~

With every switch ideal but the named ones, the planned network reads (change in fC, offset of either level in uV):

.. list-table::
   :header-rows: 1

   * - Real gates
     - tt change
     - tt offset
     - ff change
     - ff offset
   * - none
     - 0.0000
     - -4.1
     - 0.0000
     - -4.7
   * - S1 and S2
     - -0.0034
     - -3.5, -6.2
     - -0.0030
     - -3.9, -6.3
   * - S3 (amret_tgate_u)
     - 0.0043
     - -2.7, 0.8
     - 0.0065
     - -3.3, 1.9
   * - S4
     - 0.0000
     - 16.8
     - 0.0000
     - 20.9
   * - S5
     - 0.0000
     - 0.4
     - 0.0000
     - 8.4
   * - S6
     - 0.0000
     - -3.4
     - 0.0000
     - 3.8
   * - S7
     - 0.0000
     - -20.9
     - 0.0000
     - -33.6
   * - S1, S2 and S5
     - -0.0127
     - 3.0, -7.3
     - -0.0058
     - 10.1, 5.4
   * - S1, S2 and S6
     - -0.0089
     - -1.5, -8.7
     - -0.0031
     - 4.7, 2.2

Only S1, S2 and S3 change with the level, as finding P1 says, and each alone stays under the 0.01 fC target. S4, S5, S6 and S7 add constant offsets. S7 is drawn without dummies, because its h side was taken as reset by a low-impedance node, but h floats from the opening of S7 until S6 joins it to vi1, so S7's charge reaches vi1 (-21 uV at tt, -34 uV at ff). The table of dummy sides in AMRET architecture, section Circuit, gives the h side of S7 no weight, and this is wrong for the offset. S1 and S2 with S5 or S6 real change by more than the sum of their parts at tt, which is the interaction that the second review named.

In the one-edge network at ff, with every switch ideal but the named ones (`signoff sim signoff/studies.toml network_one_edge --corner ff`), S3 alone changes by 0.0487 fC and S1 and S2 alone by -0.0091 fC. S1, S2 and S3 together read 0.0393 fC, S1, S2 and S5 -0.0078 fC, and S1, S2 and S6 -0.0123 fC.

Buffer readout
~~~~~~~~~~~~~~

The open-loop drift ranked the orders, but the offset and gain benches read the buffer (INN tied to OUT, 5 pF on OUT), where S1 samples OUT before A2 has settled and the error moves within each period (review row N2). benches/network_buffer.sp runs the two candidates that way at every corner and reads V(OUT) - V(INP) as the mean over four whole periods after 26, as the offset bench does. Figures from `signoff sim signoff/studies.toml network_buffer` on 2026-12-23 (1,622 s of CPU for the five corners), in uV:

.. list-table::
   :header-rows: 1

   * - Network, level
     - tt
     - ss
     - ff
     - fs
     - sf
   * - S4 on phi2e, S3 as amret_tgate_s, S5 and S6 on phi1, vdd/2 - 0.3 V
     - -2.3
     - 0.3
     - 10.0
     - 5.3
     - -5.5
   * - the same, vdd/2 + 0.3 V
     - 34.1
     - 4.8
     - 58.2
     - 30.9
     - 29.0
   * - the same, change
     - 36.3
     - 4.5
     - 48.1
     - 25.6
     - 34.5
   * - S4 on phi2e, S3 as amret_tgate_u, S5 on phi1e, vdd/2 - 0.3 V
     - 14.2
     - -2.8
     - 15.1
     - 4.1
     - 14.3
   * - the same, vdd/2 + 0.3 V
     - 15.6
     - -31.9
     - 49.4
     - -12.7
     - 26.3
   * - the same, change
     - 1.4
     - -29.1
     - 34.4
     - -16.8
     - 12.0

Choice
~~~~~~

In the buffer, the planned network holds both limits at every corner, and the network with S5 and S6 on one edge does not (58.2 uV at the high level at ff), so the choice is the plan. Its largest change is 34.4 uV at ff (about 0.043 fC at vi1, 84.8 dB by the dc_gain row's method), and its largest error is 49.4 uV at ff, 0.6 uV inside the 50 uV limit. It also moves by under 2 uV when phi1e shifts by 0.25 ns (review row N1), while the one-edge order moves by 44 uV. The switches use the cells and phases of AMRET architecture, section Circuit:

.. list-table::
   :header-rows: 1

   * - Switch
     - Cell
     - Dummies on
     - Phase
   * - S1, S2
     - amret_tgate_a
     - a, c
     - phi1s, falling 2.5 ns before phi1e
   * - S3
     - amret_tgate_u
     - both sides
     - phi2
   * - S4
     - amret_tgate_a
     - t
     - phi2e, falling 5 ns before phi2
   * - S5
     - amret_tgate_s
     - both sides
     - phi1e, falling 2.5 ns before phi1
   * - S6
     - amret_tgate_a
     - vi1
     - phi1
   * - S7
     - amret_tgate_n
     - none
     - phi2

The leads are the ones that the clock generator can hold at ff, and every phi1 edge is 2 ns from every phi2 edge. The open-loop drift ranked this network below the one-edge order (a change of 0.047 fC at ss and an offset of 52.5 uV there), because it reads OUT at one instant of a loop that is held open, so it is kept as a screen and the buffer decides.

The 0.01 fC target (8 uV of buffer error) is met at tt (1.4 uV) and missed at ss (-29.1 uV), ff (34.4 uV), fs (-16.8 uV) and sf (12.0 uV). The best figure at the worst corner is 34.4 uV at ff, 4.3 times the target. Its cause is not separated in the buffer. In the open-loop breakdown at ff, each gate alone stays under the target (S1 and S2 -0.0030 fC, the unit-finger S3 0.0065 fC), and the change comes from S1 and S2 together with the other gates, as the second review found. No lever tried here lowers it at every corner: unit fingers on S1 and S2, or on S1 to S6, and dummies on S7 each leave the open-loop change within 0.01 fC of the plan's or raise it.

CPU time
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Run (2026-12-23, 8 cores)
     - Corners
     - CPU (s)
     - Wall (s)
   * - network_orders
     - 5
     - 2289
     - 596
   * - network_phases
     - 5
     - 1650
     - 359
   * - network_s7
     - 5
     - 1805
     - 406
   * - network_levers
     - 5
     - 897
     - 264
   * - network_breakdown
     - tt, ff
     - 1231, 1326
     - 1232, 1391
   * - network_one_edge
     - ff
     - 418
     - 419
   * - network_check
     - tt
     - 169
     - 171
   * - network_step
     - tt
     - 149
     - 151

The runs in the table took about 9,900 s of CPU, and two runs repeated after a fix of their readout took about 1,250 s more. The runs shared the 8 cores, so the wall times overlap. A copy of the network costs about 40 to 60 s of CPU for 15 periods at one corner, and a deck with more copies costs more for each of them (8 copies at a 0.5 ns step took 1,113 s at tt, 2 copies 149 s).

Review of the choice
~~~~~~~~~~~~~~~~~~~~

The choice was reviewed apart from its study. The review started from the requirements and a summary of the figures and the switch table above, and ran the network as a unity-gain buffer (INN tied to OUT, 5 pF on OUT) with the extracted gain core, array and gate cells at the five corners, in a folder of its own outside the project on 2026-12-23. It ran no mismatch, no CMRR, no real clock generator and no crossing.

.. list-table::
   :header-rows: 1
   :widths: 6 44 10 40

   * - Row
     - Finding
     - Severity
     - Done
   * - N1
     - The one-edge network (S5 and S6 on phi1), which the open-loop screen ranked first, holds its offset only while S5 and S6 open within about 0.1 ns of each other. At ff with INP at vdd/2, S5 opening 0.25 ns after S6 takes the buffer's mean error from 39.1 to 82.7 uV, and 0.5 ns to 125.4 uV (20.1 to 52.6 uV at tt). With the plan's 3 sigma of about 155 uV this would fail the offset row. The planned order moves by under 2 uV for the same shift of phi1e. The study drives S5 and S6 from one ideal source and cannot show it, and the clock generator's bench holds each phase to its complement only.
     - Serious
     - The planned order, with S5 on phi1e, is chosen (see Choice). The clock generator's bench must still give the skew between the edges of phi1s, phi1e and phi1 at every corner.
   * - N2
     - The open-loop drift is not what the offset bench reads. In the buffer, the change between levels of the one-edge network reads 8.9 / -19.9 / 25.1 / -3.7 / 10.1 uV by the study's drift, 12.6 / -8.7 / 18.9 / 3.7 / 11.9 uV at the study's instant, 36.3 / 4.4 / 48.1 / 25.5 / 34.5 uV as the mean over four periods, and 58.6 / 17.4 / 75.4 / 46.2 / 55.5 uV in mid-phi2, at tt / ss / ff / fs / sf. As a mean, ff gives 81.9 dB, and read in phi2 it would fail 80 dB. The planned order reads 1.35 uV at tt and 34.4 uV at ff as a mean, so the ranking of the two can turn in the buffer. The mean error at the high level at ff is 58.2 uV. Part of it is that S1 samples OUT before A2 has settled (72 to 89 ns), and part is the load.
     - Moderate
     - benches/network_buffer.sp now runs both networks as buffers at every corner (see Buffer readout). The gain bench must say which reading it takes (step 6).
   * - N3
     - The readout's scale is 1.074 per period for a signal (1 mV between the inputs drifts 1086.5 uV against 12.25 uV at none), not the 1.15 that the known charge gives, so the uV figures are about 7 % above the buffer error they stand for, not 15 %. The t node carries about 194 fF apart from Ct, which confirms the known-charge figure.
     - Minor
     - The text above gives both factors.
   * - N4
     - The h side of S7 is not free of weight. 0.1 fC driven onto h between phi2 and phi1 reads 5.8 uV against 92.9 uV on vi1, a weight of about 0.06. S7 without dummies is still right for the sigma, and its constant -21 to -34 uV belongs in the budget of the mean offset.
     - Minor
     - Recorded here for the table of dummy sides and the sizing script (step 5).

The review found sound that the study's figures reproduce, that the known charge reads 0.1152 fC, and that finding P9's 194 uV at ff does not appear with extracted cells and S5 and S6 on one edge (30.5 uV at the sample, 39.1 uV as a mean, at mid-supply).

Review after the third landing
------------------------------

After the capacitor array, the pairs, mirrors and gain core, and the phase order on the real stages had landed, the plan was reviewed again. The review measured what a transistor-level clock generator costs in every bench of the op-amp, ran the project's gate at the crossings of the operating range with the feasibility decks, drew a held-out random set of parameters for the new generators (seed 41357) and ran the layout check on layouts drawn by the kit's own generators (rows Q1 to Q6). The changes that it made were then read against the requirements, the locked rows and the checkout, with short ngspice runs of kit cells, and that reading found nothing that eases a locked row (rows Q7 to Q12). The figures below come from the review's own runs in ngspice-45, except the reltol figure of row Q7, which the network decks record. The review's decks are not in the checkout, and none of its runs was repeated here. The generator cases Q5 and Q6 were confirmed on the checkout before their fixes: in tclsh on 2026-12-23, amret::pair_check accepted AABBBAAB and BBAA, and Magic drew every one-row array with met3.6 errors.

.. list-table::
   :header-rows: 1
   :widths: 7 33 9 28 23

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - In ngspice-45 at tt, on one thread and at reltol 1e-6, the extracted gain core, capacitor array and gates of one input network take 1.75 s of CPU per clock period with the KLU solver (3.3 s with Sparse). A chain of 56 sky130_fd_sc_hd__dlygate4sd3_1, about the 14 ns of gaps and leads that ff needs, takes 155 s per period by itself (4 s at reltol 1e-3) and 200 s per period beside the analog part, so every bench would run about 100 times slower. Sixteen clkinv_1 take 0.36 s per period, and six clkinv_1 stages driving 60 fF give 2.1 ns at ff for 0.53 s per period.
     - Serious
     - Each delay is one stage that drives a MOS capacitor drawn by the project, and the generator has as few cells and internal edges as its ten outputs allow. Every cell edge forces small time steps on the whole netlist, and RC mock-ups beside the analog part ran 3 times slower per period with 16 cells and 7 times with 30 at reltol 1e-6. The input-network buffer with the generator may take at most 3 times the CPU per period of the same buffer with ideal edges (AMRET architecture, section Clock generator).
     - amret_clockgen (30 cells, four delay stages) and benches/network_clocked.sp against benches/network_ideal.sp (see Clock generator below). The buffer with the generator takes 7.3 to 10.4 times the CPU per period of the buffer with ideal edges at tt, which misses the 3 times of this fix.
   * - Q2
     - At 3 s of CPU per period for the extracted op-amp, the planned short forms of CMRR and PSRR (540 periods at each of five corners), the 1,000-period noise form, 45 offset runs of 44 periods and the fixed-common-mode gain at 8 G periods per level add up to about 11,000 periods. That is about 550 CPU minutes, where 60 minutes on 2 cores give 120.
     - Serious
     - CMRR and PSRR are fitted against vcm and its slope from two short sine runs (0 and 90 degrees), and bandwidth is read from one multi-tone run. Runs start from the settled nominal state and use the KLU solver and the loosest reltol that moves no figure by 5 % of its margin. The noise form is 300 periods with its bin spread printed, wide_dummy is caught on offset_corners, and a CPU table is kept. The planned table still came to about 165 CPU minutes, so every one of these levers is needed. See also R4, P17 and Q7.
     - Not built yet: the CPU table (step 7) and the comparison of each short form with its full form at every corner.
   * - Q3
     - The worst closed resistance of amret_tgate_a over the input range is 17.8 kOhm at the locked ss corner (1.62 V, 125 C). At the crossings it is 102 kOhm at ss, 1.62 V, 27 C, 173 kOhm at ss, 1.8 V, -40 C, 366 kOhm at tt, 1.62 V, -40 C and 1.03 MOhm at ss, 1.62 V, -40 C, which with C1 is a time constant of 2.5 us. There the schematic op-amp reads 52.9 dB of CMRR. lvt gates as S1 to S3 raise it to 75.9 dB, but they leave 0.073 fC of level-dependent charge at tt (80.2 dB in the gain row) and leak 0.17 fC per phase at ff, 1.62 V, 125 C.
     - Serious
     - A switch study at the crossings chooses the gates for the whole range (step 6). It uses unit fingers, so that the main lvt pfet and its dummies fall in one width bin of the models, and takes Cs from the sizing script. Until the study holds, the datasheet states only the range that the measured crossings support. See also G1.
     - Not built yet: the switch study (step 6) and the crossings (steps 6 and 11), with the pending row bench:crossings.
   * - Q4
     - The layout check passes all eight ring positions of a 3 x 3 cap_mim_m3_1 array that the kit's own generator draws, declared as 3 rows and 3 columns, although every unit in it is a working capacitor.
     - Moderate
     - A ring position passes only with a unit whose two plates are on one net (AMRET architecture, section Layout check). The kit's array is one of the cases, drawn by the kit's generator when the test runs.
     - tests/layout_check.test, with the kit's 3 x 3 array drawn by its generator when the test runs (all eight ring positions fail), a project array with one ring unit wired onto a top-plate track, and the two plate orders of a working ring unit.
   * - Q5
     - 4 of the 8 arrays that the held-out draw accepted stopped the build on the kit's met3.6 rule. With one core row, the metal3 port bus of a signal net crosses a single track and is 0.40 um by 0.40 um, 0.16 um2 against the 0.24 um2 minimum area. amret::capcc chooses one row for 2 units and for every odd total that is prime (3, 5, 7, 11 and 13).
     - Moderate
     - The port bus is drawn at the minimum area or more, with cases of 1, 2, 3, 5 and 7 units.
     - tests/generators.test (the one-row grid choices and the bus length at, just under and over the minimum) and tests/drawing.test, which draws one-row arrays of 1, 2, 3, 5, 7, 11 and 13 units in Magic and requires zero DRC errors. Before the fix, these drawings failed met3.6 only.
   * - Q6
     - amret::pair accepts AABBBAAB and BBAA, whose A and B centroids differ, while amret::mirror refuses a pattern that is off its centre.
     - Minor
     - amret::pair refuses a pattern whose two centroids differ, with cases in both orders.
     - tests/generators.test, which refuses AABBBAAB, BBAA, their mirror images, ABAB and patterns one swap away from common centroid, and accepts ABBA, BAAB and two 8-unit patterns just inside the rule.
   * - Q7
     - The first count of the sign-off came to 3,325 periods (166 CPU minutes at 3 s per period), and it left out the real length of the fault runs, start-up, the settled state, settling and swing. The network decks record that reltol 1e-5 moves the change between levels by 0.004 fC (about 3 uV), which is more than 5 % of the gain row's margin at ff (about 1 uV, where the change is 34.4 uV against the 60 uV limit) and of the offset margin, so the plan's own rule keeps the offset and gain benches at 1e-6.
     - Serious
     - Every run is counted, about 3,560 periods or 180 CPU minutes at 3 s per period. The gain bench takes both levels in one run per corner, start-up is folded into the offset run, and the fixed-common-mode gain uses G = 10 (see P17). reltol is chosen for each bench at its least-margin corner, and "c" against "rc" for the op-amp's own wiring is measured as a lever. Starting values are computed in the same run, because ngspice only warns when an .ic names a missing node. The CPU per period with the generator is measured at reltol 1e-6 when the generator is built, and the plan states by how much the table misses 60 minutes on 2 cores. AMRET architecture, section Budgets, now plans 3.6 s per period, which gives about 210 CPU minutes.
     - The CPU per period with amret_clockgen at reltol 1e-6 and 1e-5 (see Clock generator below). Not built yet: the CPU table (step 7).
   * - Q8
     - At tt, 1.62 V, -40 C the gate's 366 kOhm lets a and c follow the input by only 23 % per period, and a two-state charge model puts the buffer's -3 dB point near 71 kHz, under the 100 kHz row. A gate that lifted CMRR past 70 dB while staying near 300 kOhm would pass a crossing set without bandwidth.
     - Moderate
     - Bandwidth is one of the crossing benches and one of the figures that decide the switches (AMRET architecture, section Crossings).
     - Not built yet: the switch study (step 6) and the crossings (steps 6 and 11).
   * - Q9
     - The switches would be chosen before the decks that judge them exist, because the op-amp netlist and its benches come in step 7. lvt gates also change the level-dependent charge that the phase study measured with ideal edges at the ff spacings.
     - Moderate
     - The switch study runs on the studies' input-network buffer with the generator's real edges and reads offset, gain, CMRR and bandwidth. The phase-order figures are taken again whenever the cells change.
     - The input-network buffer with ideal edges, benches/network_buffer.sp. Not built yet: the switch study on it with the generator's edges (step 6).
   * - Q10
     - One clkinv_1 driving 400 fF draws about 1.5 uA at 2 MHz and gives 1.1 to 1.6 ns at ff, so the 14 ns of gaps and leads need 3.5 to 5 pF and 15 to 20 uA, against the 3 uA that the plan gave the generator. The delays also grow 2.5 to 4 times from ff to ss.
     - Minor
     - The current budget gives the generator 20 uA (85 uA in all, against the 120 uA row), the input network is run with the generator's edges at every corner, and the capacitors are recorded as a departure from a clock built from standard cells alone (AMRET architecture, section Clock generator).
     - benches/clockgen.sp at every corner after extraction, which reads 11.2 to 14.0 uA with the switch gates and 20 fF of route as load, and the network with the generator's edges at every corner (see Clock generator below).
   * - Q11
     - The layout check fits one grid to every MIM unit in a cell. A cap_mim_m3_1 used as a delay in the generator's row would fall off the grid of the op-amp's array, and its plates are on two nets.
     - Minor
     - The delays use MOS capacitors drawn with amret::row inside a guard ring.
     - make check-layout, which reads amret_clockgen with rows 1 and finds its capacitor row in its ring, with a shorted dummy at each end.
   * - Q12
     - On the schematic feasibility model, the fit of a sine, a cosine and a constant over periods 40 to 540 reads 79.15 / 78.39 dB at tt / ss, and the same run fitted over one whole signal period reads 80.25 / 76.59 dB. Over a quarter of the signal period the three functions are nearly collinear, and the constant takes up part of the sine. A design at 70.5 dB by the quarter-period form could be at 68.7 dB.
     - Moderate
     - Three short runs (no vcm, the sine started at 0 degrees and at 90 degrees) are fitted over settled period means against vcm and its slope. They read 79.52 / 76.02 dB, 0.7 and 0.6 dB under the whole-period form, in a fifth of the periods. The whole-period form is compared at every corner (AMRET architecture, section Benches and figures).
     - Not built yet: the CMRR bench with its three short runs and its comparison with the whole-period form (step 7), under the pending row amret:spec:cmrr.

Clock generator
---------------

amret_clockgen (doc/clockgen.rst) departs from a clock built from standard cells alone. Each of its four delays is one clkinv_1 driving a MOS capacitor that the project draws with amret::moscap inside a p+ guard ring, because chains of delay cells would make every bench of the op-amp about 100 times slower (row Q1), and a MIM unit outside the array would break the layout check's grid (row Q11). The standard cells are instantiated from the PDK, and the kit's tap cells sit at most 14 um apart.

The generator as built also departs from the plan in these ways:

.. list-table::
   :header-rows: 1
   :widths: 22 45 33

   * - Departure
     - Reason
     - Run that shows it
   * - 30 cells, where the plan asked for as few as the ten outputs allow.
     - A first form with 21 cells, one sharpening inverter after each delay node and the gated phases from and2b_1 and or2b_1 pairs, left edges of about 1.7 ns at ss, and read 155 to 160 ps of complement skew at ss after extraction. Two sharpening stages on each tap, and a pair of clkbuf_2 one inv_4 apart for every phase, bring the worst skew to 75 ps with 20 fF of route on each output.
     - `signoff sim signoff/amret.toml clockgen` on each form, 2026-12-24.
   * - Gaps of 6.5 ns (ff) to 15.1 ns (ss) between the families, where the phase-order study used 2 ns.
     - Each family rises with its last tap, so that phi1s and phi1e rise with phi1 and phi2e with phi2, and the whole chain of the other family lies in the gap. Rising early instead would leave a gap of a few hundred ps.
     - The clockgen bench, and the network with the generator's edges (below).
   * - Leads of 2.9 to 7.6 ns between phi1s, phi1e and phi1, where the study used 2.5 ns.
     - The delays are sized at ff as planned, where the extracted wiring and the sharpening stages add about 0.4 ns to each, and they grow 2.3 times to ss.
     - The clockgen bench.
   * - Capacitance only in its extraction.
     - Resistance made the bench four times slower on the 21-cell form and moved the skews by 5 ps or less.
     - `signoff sim signoff/amret.toml clockgen` with "rc" and with "c", 2026-12-24, on the 21-cell form only.
   * - 7.3 to 10.4 times the CPU per period of the ideal edges at tt, where the plan allows 3.
     - The generator has 182 transistors in its cells and 22 capacitor fingers, and in the network deck it raises the time points about three times (row C2). Its earlier form added about 12.5 s per period to a network copy that takes 1.3 s. This is a miss, and the sign-off table of step 7 must be planned again from it (doc/clockgen.rst, CPU time).
     - network_clocked against network_ideal at tt, run side by side, 2026-12-24.

The generator was then reviewed apart from its design. The review started from the requirements, the architecture and the generator as built (its netlist, layout script, bench, rows, hand test and the clocked network decks), and ran 63 ngspice decks of its own on the schematic and the extracted generator in a folder outside the project, dated 2026-12-24. It ran no signoff, no network with the generator and no mismatch. Its findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 7 33 9 28 23

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - No row gated the order of the falls. Generators with phi1s and phi1e, phi1e and phi1, or phi2e and phi2 wired to each other's outputs passed every gate at tt, with leads of -3.9, -4.1 and -9.5 ns.
     - Serious
     - The leads from phi1s to phi1e and from phi1e to phi1 are rows of at least 2 ns, and the lead from phi2e to phi2 a row of at least 5 ns.
     - signoff/clockgen_benches.toml, and clockgen-leads-swapped in tests/clockgen.test, a stand-in with two pairs of outputs swapped that reads -2.5, 5.2 and -5.5 ns.
   * - C2
     - The op-amp with the generator costs about 10 times the CPU of ideal edges (832.6 s against 80.3 s for 30 periods at tt), so the plan's 3,560 periods would take about 825 CPU minutes against 120. The bench's CPU row measured its own 0.1 ns output step, which forced 15,100 of its 15,317 time points, not the generator.
     - Serious
     - The bench's step is 5 ns, which moves no skew by more than 5 ps, and its CPU row now reads 2.9 to 3.9 s per period. The CPU ratio is a miss, and the sign-off table of step 7 must be planned again from it (doc/clockgen.rst, CPU time). Fewer cells and edges in the generator are the lever.
     - network_clocked against network_ideal. Not built yet: the CPU table (step 7).
   * - C3
     - The lead from phi1s to phi1e moves the level change of the network. With ideal 1 ns edges at the generator's 4.33 ns lead, the change at tt is 23.3 uV against 1.4 uV at 2.5 ns, and with all of the generator's timing 23.9 uV. The real generator reads 12.4 uV.
     - Moderate
     - The network runs with the real generator at every corner (network_clocked) and holds the 60 uV limit with 16.4 uV at most, so no upper bound on the lead was set. The phase order is to be taken again with the generator's edges when the switches are chosen (step 6).
     - network_clocked, five corners. Not built yet: the switch study with the generator's edges (step 6).
   * - C4
     - The skew rows passed only because the bench had no route on the outputs. With 20 fF on each output the earlier form read 103 to 121 ps at ss, and 227 to 254 ps at ss, 1.62 V, -40 C.
     - Moderate
     - Every output is a clkbuf_2 behind an inv_4, and the bench carries 20 fF on each output. The worst skew is 75 ps at sf with 20 fF, and 118 ps with 40 fF, so the op-amp's clock routes must stay under about 30 fF.
     - The skew rows of signoff/clockgen_benches.toml. Not built yet: the skews at the switch pins of the extracted op-amp (step 9).
   * - C5
     - The hand gap agreed within 2 % only because it counted the rising y2 node at its full oxide capacitance (1.0 pF, where 0.60 pF holds from 0 V to 0.9 V), which cancelled another error.
     - Minor
     - The hand delays take the charge of a finger read on a slow ramp, rising or falling. The gap then reads 23 % low, because the hand delay takes a step at the y2 stage's input.
     - clockgen-hand-gap in tests/clockgen_hand.test.
   * - C6
     - amret::moscap took a rail other than its ring's net (rail VDD for an nfet row) and shorted it to the body through the ring tie.
     - Minor
     - The rail must be the ring's net.
     - moscap-rail-other in tests/generators.test.
   * - C7
     - doc/clockgen.rst miscounted the output buffers, gave the delay capacitors as 0.3 pF and 0.45 pF against 0.63 pF and 0.95 pF, pointed at a missing file and explained the leads at ss by wiring, which is the corner spread. The architecture's branch table still gives the generator under 3 uA and about 49 uA in all.
     - Minor
     - The page was corrected. The architecture is not the project's to edit, and its Budgets section already gives 20 uA.
     - This page and doc/clockgen.rst.

The review found the rest sound. At the crossings that it ran on the extracted generator (ss at 1.62 V and 1.8 V, -40 C, tt at 1.62 V, -40 C, ff at 1.62 V and 1.98 V, 125 C) the gap is 6.45 to 15.40 ns, the lead of phi2e 7.43 to 17.83 ns and the current 9.6 to 14.5 uA. From any forced state of the latch, the families overlap only in the first 50 ns. CLK edges of 50 ns and 200 ns and glitches of 3 to 14 ns give extra pulses within one family and never an overlap. The crowbar current of the cells on slow ramps is 0.09 to 1.09 uA.

Sizing script
-------------

The sizing script (doc/sizing.rst) keeps the plan's sizes: C1 and C2 of 12 units, Ct, Ch and Cf of 6, a plain array and the A1 and A3 pair as drawn. It departs from the plan in how it counts and in what it found:

.. list-table::
   :header-rows: 1
   :widths: 22 45 33

   * - Departure
     - Reason
     - Run that shows it
   * - S3's opening charge is counted at weight 0, where the plan's table counts the a and c sides of S3 at half weight. Its closing residue keeps half weight, as row P7 asks.
     - When S3 opens, S4 has opened on phi2e, so vi1 floats and keeps its charge, and S1 and S2 then reset a and c. The closing residue and the two opening charges add up to zero in every copy, so counting all three at half weight would cancel S3, and counting them as independent would overstate the sigma by 17 %.
     - sizing/offset_sigma.sp, 40 copies at tt, 2026-12-24 (`make sizing`).
   * - The DC gain takes Cvi1 + (A1 + 1) Cgd in place of Cvi1.
     - vu1 steps by vi1's phase-1 level between the phases, so A1's gate-drain capacitance counts A1 + 1 times. With 6.1 fF this is about 1.04 pF, and A0 is 126.1 to 127.8 dB, about 6 dB under A2 (A1^2 + A1 + 1) Cs/(Cs + Cvi1).
     - sizing/dc_gain.sp with 6 fF from vi1 to vu1, 81.059 dB by hand against 81.058 dB.
   * - The lag difference is 7.9 to 10.4 ns, where row G2 gave 13.9 to 16.0 ns with ideal switches, and it comes from vu1's fall during phase 1, not from A2's output resistance.
     - The plan's first estimate put C1/(gm2 beta2), about 12 ns, in the V1 path, but it drops out of the period mean of OUT. The bench behind G2 is not in the project, so the difference from G2 is not explained.
     - sizing/lag.sp at the five corners, against the hand model within 1.64 dB.
   * - A1's loop in phase 2 reads 42.0 ns at ss against the plan's 35 ns, and A2's loop in phase 1 reads 40.0 to 61.8 ns against 40 ns.
     - A1 closed by Ct shares its slow mode with A3 through Cs and Ch. Neither budget has a row, and 0.3 % of A1's step is left when phi2e falls at ss.
     - The hand model of `make sizing`. Its A1 figure of 30.2 ns at tt agrees with the 30.6 ns that the lag.sp waveform shows.
   * - C1 steps by 4 units.
     - Ct, Ch and Cf are half of C1, and the common-centroid array can centre one capacitor with an odd count at most. The stacked array with half the units fails on this.
     - The array check that the script calls.

The finite-gain error of figure 2.9 is exactly (1 + C1/C2)/(A (A + 1)), which the thesis writes as (1 + C1/C2)/A^2, 2 % high at A = 50. The sequential-sampling buffer reads 1/(2 sin(pi f T/2)), which stays within 0.03 dB of the derived 1/(2 tan(pi f T/2)) up to 100 kHz. The printed form 2/tan(pi f T/2) is 12.04 dB high, as row R2 found.

The script and these departures were then reviewed apart from their design. The review started from the requirements, the architecture and its review, and read doc/sizing.rst, this section, the script, its decks and tests. It ran the tests, a VCVS buffer with a known charge added at one node and moment at a time, copies of lag.sp with slower switches, and probes of the comparison and noise procedures, in a folder outside the project on 2026-12-24. It did not run the lag with the extracted gates or at the crossings, any noise simulation, or a floorplan. Its findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 7 33 9 28 23

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Z1
     - The 16 ns lag budget passed only because lag.sp used switches of 1 kOhm. With S1 to S3 at the gate's on-resistance at vdd/2 (12.1 / 17.8 / 4.7 / 13.0 / 7.8 kOhm at tt / ss / ff / fs / sf) the lag read 14.1 / 25.9 / 9.9 / 14.7 / 11.5 ns, and 75.8 dB at ss.
     - Serious
     - The script runs lag.sp with the drawn gates at every corner (14.18 / 27.45 / 9.86 / 14.47 / 11.24 ns) and lists the miss at ss. The 70 dB row keeps 5.3 dB there before extraction. The switch study of step 6 owns the fix, through the on-resistance of S1 and S2 or the length of phi1s.
     - The listed miss of `make sizing`. Not built yet: the switch study (step 6).
   * - Z2
     - The lag comparison took the magnitude of both figures in dB, so a hand dt of +10.44 ns against -10.44 ns from ngspice agreed.
     - Moderate
     - A hand dt of the other sign stops the script, and a test runs lag.sp with 4 kOhm in series with C2, which must move the lag by -R C2 within 3 % from a positive lag.
     - sizing-lag-deck-resistor in tests/sizing.test, and the sign check in sizing/size.tcl.
   * - Z3
     - The kT/C noise took 8 kT/C, the charge kT (C1 + C2) reaching vi1 whole, although half of each reaches vi1. The input-referred figure is kT/C1 + kT/C2, 57.9 nV/rtHz and not 115.8 nV/rtHz.
     - Minor
     - Corrected, and the page says that the figure leaves out A1's white noise and the kT/C on vi1 and t, and that no run compares it.
     - sizing-derive-noise and sizing-derive-noise-unequal.
   * - Z4
     - The supply current was printed against its 85 uA budget but an overrun did not stop the script.
     - Minor
     - An overrun stops it.
     - sizing/size.tcl. No planted case, because the current does not depend on anything that the script chooses.
   * - Z5
     - The switch-set run of the offset sigma loads vi1 with 253 fF to ground and leaves out the Miller capacitance of about 1.04 pF, and t sees Ct to ground. The page also gave the zero sum of S3's three charges as evidence for weight 0, which is charge conservation only.
     - Minor
     - The weights are now backed by the review's injection run (doc/sizing.rst, Offset). The split of S6's and S4's main channels changes little, and the larger of the hand and the 40-sample sigma is used.
     - Listed here. Not built yet: the offset over 40 samples of the whole op-amp (step 7).

The review found the rest sound. The Miller term Cvi1 + (A1 + 1) Cgd is right and the VCVS check can tell (A1 + 1) from 1 (0.75 dB against its 0.2 dB tolerance). C1 of 8 units fails even the 200 uV row (211 uV), and C1 of 12 units holds 188 uV with the 40-sample sigma at its 95 % upper bound, under the row but over the 170 uV budget. The four seeds of the pair runs give different samples, the cell areas match the built layouts, and a missing, garbled, NaN or twice-printed figure, an ngspice error, an aborted run and an unsettled lag each stop the script. It also noted that the stacked array misses the lag budget at ss only, and that the sequential-sampling CMRR is not yet compared with the patched op-amp at 1 kHz, which belongs to step 8. Both are now written in doc/sizing.rst.

