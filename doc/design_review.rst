Design review
=============

The CDS op-amp is the circuit of figure 2.19 of Design of a precision operational amplifier based on an extremely compact switched-capacitor architecture (the thesis below). It is built from transmission gates, common-centroid MIM arrays and single-stage amplifiers, as AMRET architecture describes (sections The op-amp and Budgets). Its offset and DC gain are set by the charge that the switches leave on vi1 and vi2, and its sign-off must fit a CI run of 60 minutes. Before design work, the plan was worked through with concrete failing cases, and it was changed for every case that held. This page keeps the result, so that you can see why the plan looks as it does and which test holds each fix.

A finding is serious when a binding row of the specification would fail, moderate when a check or a planted fault would pass or fail for the wrong reason, and minor when a figure would be printed or modelled wrongly. Rows R1 to R8 come from the first review of the plan. Rows S1 and S2 come from the second review, which looked at the charge that S5 and the input switches move.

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
     - Not built yet: the offset-sigma comparison of the sizing script (step 4), the offset row on the schematic (step 6) and after extraction (step 7).
   * - R2
     - With V2 sampled T/2 after V1, the CMRR is 1/(2 tan(pi f T/2)), 56.1 dB at 1 kHz. The form printed at the end of section 2.4.1 of the thesis, 2/tan(pi f T/2), gives 68.1 dB, so the sizing comparison would stop and a fault test held to 68.1 dB would fail.
     - Serious
     - The sizing script computes both forms and ngspice decides. The comparison of the printed form is kept as a listed miss with its 12.04 dB difference, and the fault's own test expects 56.1 dB within 1 dB.
     - Not built yet: the CMRR comparison of the sizing script (step 4), the sequential_sampling fault and its test at tt (step 8).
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
     - Not built yet: the DC-gain comparison of the sizing script (step 4), the gain method check (step 6).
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
     - Second review, case 1. S5 carries dummies on its vi2 side only. The part of its channel charge that goes to t when it opens is reset into vu1 by S4, and at the next closing the channel takes its whole charge from t and vi2 together. So Cf loses charge every period, and the dummy on vi2 cancels none of it because it gives back at closing what it took at opening. As planned, S5 pumps 0.051 fC per period, 41 uV of input offset, which is the whole allowance for the mean in the offset budget.
     - Serious
     - S5 is drawn as amret_tgate_s, with dummies on both sides, which brings the pump to 0.00015 fC (0.12 uV). The table of dummy sides in the architecture must then give the t side of S5 full weight.
     - benches/s5_pump.sp, rows s5_loss_* and s5_offset_* (see below). Not built yet: the layout check of dummy sides (step 2), the offset row on the schematic (step 6) and after extraction (step 7).
   * - S2
     - Second review, case 2. When S5 and S6 open first (on phi1e), vi1 is already isolated as S1 and S2 open, and the charge that they leave on a and c moves into vi1 when S3 joins a and c. It cancels between a and c only if S6 stays closed until A1 has moved it into Ch. Opening S1 and S2 100 ns early cuts their own change from -0.250 fC to -0.031 fC, but a faces C1 on vi1 while c faces C2 on the low impedance of vref, so their charges still differ. With every gate in place, the change is -0.104 fC in order a and 0.091 fC in order b.
     - Serious
     - None yet. Neither phase order keeps the change under 0.01 fC, and the study in Transmission gate nfet to pfet ratio finds no pfet width that meets it at every corner. The phase order and the gate sizes of S1, S2 and S3 stay open until a change passes this bench and the two-level injection run.
     - benches/input_network.sp, rows input_order_* (see below), and benches/tgate_inject.sp (step 1). Not built yet: the dc_gain row on the schematic at every corner (step 6).

Changes to the plan
-------------------

The cases that held change the plan as follows. Everything else in the architecture stands.

Switch cells
   S5 is drawn as amret_tgate_s, with dummies on both sides, and the t side of S5 takes full weight in the table of dummy sides. The switches use these cells:

   .. list-table::
      :header-rows: 1

      * - Switch
        - Cell
        - Dummies on
      * - S1, S2
        - amret_tgate_a
        - a, c
      * - S3, S5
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

Phase order
   The phase order is chosen by the input-network run (benches/input_network.sp), which models A1, A2 and A3 and holds every switch as its gate cell, not by the single gate opened onto a capacitor. The single-gate run (benches/tgate_inject.sp) stays as the characterisation of the gate at every corner. Until an order and a set of gate sizes keep the input network's change between 0.6 V and 1.2 V under 0.01 fC at vi1, the clock generator stays on the pending list with this reason.

Gate layout
   The gate pads of the nfet and pfet rows face each other, so that the clock wiring stays between the rows and clear of the A and B stripes. Each clock runs as a pair of wires interleaved about the main gates, with grounded shields outside the bundle. Magic's extraction couples a wire to stripes several um away, and a side that sees more of one clock than of the other keeps a charge that no dummy cancels.

Second review
-------------

Both cases of the second review are testbenches that instantiate the gate cells and model the amplifiers as VCVS stages. You can repeat them with:

.. code-block:: sh

   signoff sim signoff/amret.toml s5_pump --schematic --corner tt
   signoff sim signoff/amret.toml input_network --schematic --corner tt

The figures below were printed by these two commands on 2026-12-23 (ngspice-45, schematic netlists of the gates, tt). Each bench runs 10 clock periods of start-up and averages the drift of OUT over the next 20. s5_pump took 7 s of CPU and input_network 35 to 43 s. The other corners, mismatch samples and the extracted gates were not run for this table.

Case 1, S5 pump
~~~~~~~~~~~~~~~

In benches/s5_pump.sp, Ct is held at vi1 by a mid-supply source, and S4 (amret_tgate_a with its dummies on t) resets t to a mid-supply vu1 in phi2. A2 has a gain of 1000 and an output resistor that gives a loop time constant of 40.8 ns in phi1 with 5 pF on OUT. Five copies differ only in S5. The loss is Cf times the drift of OUT per period, sampled at the end of phi2, and a negative loss means that Cf gains charge. The offset is the loss over Cs = 1.24 pF.

.. list-table::
   :header-rows: 1

   * - S5
     - Dummies
     - Loss (fC)
     - Offset (uV)
   * - amret_tgate_a, side A on vi2 (as planned)
     - vi2
     - -0.0508
     - -41.0
   * - amret_tgate_a, side A on t
     - t
     - 0.00025
     - 0.20
   * - amret_tgate_s
     - both
     - 0.00015
     - 0.12
   * - amret_tgate_n
     - none
     - -0.0507
     - -40.9
   * - ideal switch
     - none, S4 alone
     - 0.0332
     - 26.8

The case holds. The dummy on vi2 changes the loss by 0.0001 fC, while a dummy on t removes it. With S5 ideal, S4 alone leaves 0.033 fC. The figures show that this share cancels too once S5 has a dummy on t, where S4 and S5 are the same gate facing the same node.

Case 2, input network
~~~~~~~~~~~~~~~~~~~~~

benches/input_network.sp contains the network of figure 2.19 of the thesis up to Cf, with the capacitors of the architecture. S1 and S2 are amret_tgate_a with their dummies on a and c, and S3 is amret_tgate_s. S4, S5 and S6 are amret_tgate_a with their dummies on t, vi2 and vi1, and S7 is amret_tgate_n. A1 and A3 have a gain of -120 and a loop time constant of 33.8 ns in phi2. A3 holds vref at 0.7 V, the input level at which A1 gives a mid-supply output. A2 is the stage of case 1. INP and INN are tied to 0.6 V in one copy and to 1.2 V in another, so any difference between the two is injection.

Order a opens S5 and S6 on phi1e, 5 ns before S1 and S2. Order b opens S1 and S2 100 ns before S5 and S6. S5 stays in the network because in order b it holds t on vi2 while S1 and S2 open. The charge that reaches vi1 is handed by Ct to Cf in the next phi1, so it is read as Cf times the drift of OUT. A second set of copies keeps S1 and S2 as gates and makes every other switch ideal.

.. list-table::
   :header-rows: 1

   * - Order
     - 0.6 V (fC)
     - 1.2 V (fC)
     - Change (fC)
     - Change, S1 and S2 alone (fC)
   * - a, S5 and S6 open first
     - 0.0279
     - -0.0757
     - -0.1036
     - -0.2496
   * - b, S1 and S2 open first
     - -0.0601
     - 0.0311
     - 0.0912
     - -0.0307

The case holds for S1 and S2. Order b removes 88 % of the change that S1 and S2 cause on their own, but neither order keeps the change under 0.01 fC, so the figures decide no order yet. Note that the change of 0.091 fC in order b is 74 uV at the input, which by itself would read as a DC gain of about 78 dB in the gain bench. The other gates add a level-dependent charge of their own, which turns the sign of the change in order b.

After extraction
~~~~~~~~~~~~~~~~

Both benches were run again on the extracted gate cells at every corner with `signoff sim signoff/amret.toml s5_pump` and `signoff sim signoff/amret.toml input_network` on 2026-12-23, after the gate's clock wiring was balanced (see Transmission gate). The figures are in fC per period.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - fs
     - sf
   * - S5 pump, dummies on vi2 (as planned)
     - -0.034
     - 0.052
     - -0.090
     - 0.090
     - -0.145
   * - S5 pump, dummies on both sides
     - -0.0003
     - -0.0079
     - -0.0002
     - -0.0002
     - -0.0004
   * - input network, order a, change
     - -0.060
     - -0.083
     - -0.064
     - -0.072
     - -0.043
   * - input network, order b, change
     - 0.058
     - 0.057
     - 0.082
     - 0.067
     - 0.054
   * - order b, S1 and S2 alone, change
     - -0.010
     - -0.008
     - -0.008
     - -0.008
     - -0.014

Case 1 holds at every corner. The planned placement leaves up to 0.145 fC per period (117 uV at sf), and dummies on both sides of S5 leave 0.008 fC or less. In case 2, order b brings the change from S1 and S2 alone to about 0.01 fC, but the whole network still changes by 0.054 to 0.082 fC, so the phase order stays open.
