Transmission gate
=================

The transmission gate is the switch of the CDS op-amp. It is an nfet_01v8 and a pfet_01v8 in parallel, with half-size dummy switches whose source and drain are tied to the side that they serve and whose gates are on the opposite clock. When CK falls, the dummy nfet turns on as the main nfet turns off and takes back about half of its channel charge, and the dummy pfet does the same for the main pfet. You place the cell whose dummies face the node that must keep its charge (see Changes to the plan in the design review).

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - nfet (um)
     - pfet (um)
     - Dummies
     - Area (um2)
   * - amret_tgate_s
     - 0.84 / 0.15
     - 1.68 / 0.15
     - both sides
     - 46.2
   * - amret_tgate_a
     - 0.84 / 0.15
     - 1.68 / 0.15
     - side A
     - 46.2
   * - amret_tgate_n
     - 0.84 / 0.15
     - 1.68 / 0.15
     - none
     - 44.9
   * - amret_tgate_u
     - 2 x 0.42 / 0.15
     - 2 x 0.84 / 0.15
     - both sides
     - 54.0

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - A, B
     - the two sides of the switch
   * - CK
     - nfet gate and dummy pfet gate, high when the switch is closed
   * - CKB
     - pfet gate and dummy nfet gate
   * - VDD
     - n+ ring of the pfet well
   * - VSS
     - p+ substrate ring of the nfets

Layout
------

The nfets sit in a p+ substrate ring and the pfets in an n-well with an n+ ring. Every island ends at the gate-pad side, and the pads of both rows face each other, so that the clock wiring stays between the rows. A and B run on metal1 outside the dummy islands, at the same place whether or not a side has dummies. Each clock is a pair of metal1 wires, interleaved about the main gates, with a grounded shield outside the bundle.

The clock wiring was placed this way because Magic's extraction couples a wire to stripes several um away. With CK and CKB as single wires either side of the gate, the extracted amret_tgate_s coupled 0.65 fF from A to CK and 0.23 fF from A to CKB, and the gate left -0.76 fC on the capacitor of the injection bench against -0.014 fC on its schematic. With the present wiring, each side couples 0.09 fF to each clock, equal within 0.003 fF, and the extracted gate leaves -0.013 fC. These figures come from `signoff run signoff/amret.toml --only pex` and `signoff sim signoff/amret.toml inject --corner tt` on 2026-12-23, with each version of lib/amret/amret.tcl in turn.

tests/coupling.test extracts the built gates with Magic's own capacitance extraction and fails when a side with dummies couples to CK and to CKB with a difference over 0.01 fF (0.018 fC for a full clock swing). On 2026-12-23 it read 0.0901 and 0.0905 fF for side A of amret_tgate_s, which agrees with the sign-off extraction within 0.001 fF.

Unit fingers
------------

amret::tgate takes fingers N to draw each main device as N fingers of 1/N of its width, side by side on one island with their gates joined above it. With fingers 2, every nfet of the cell is 0.42 um wide, so the main device and its dummies fall in the same width bin of the kit's models. The 0.84 um nfet and its 0.42 um dummies of amret_tgate_s do not, and their channel charges cancel only about 96 % of the change with level. amret_tgate_u is this cell, and S3 of the op-amp uses it (see Input network on the real stages in the design review). The generator refuses a count that would make a finger narrower than 0.42 um or put its width off the 5 nm grid.

The A stripes of a fingered device alternate with the B stripes, so the A bus runs on metal1 over a via on each A stripe and the B bus on local interconnect below it. On 2026-12-23 tests/coupling.test read 0.1250 and 0.1188 fF from side A to CK and CKB, and 0.0941 and 0.0976 fF from side B, within the 0.01 fF limit. The layout check groups the fingers of a main device when the cell declares them (fingers 2 in check/cells.tcl), and fails on fingers of unequal width or a finger that does not join A to B under the same gate.

Charge injection
----------------

benches/tgate_inject.sp opens the gate onto 2.5 pF, which stands for C1 or C2, at 0.6 V and at 1.2 V. Side B is driven by an ideal source or through 3 kOhm with 5 pF to ground, and the capacitor's other plate is held or left on 50 fF. CK and CKB switch together with 100 ps edges. Each figure is the charge left on the capacitor, positive when charge is added to the gate-side plate.

The table gives the extracted cells with side B on the ideal source, from `signoff sim signoff/amret.toml inject` on 2026-12-23 (values.csv of that run). The drive through 3 kOhm changes no figure by more than 0.0003 fC. amret_tgate_a leaves within 0.002 fC of amret_tgate_s, because its side B faces the source.

.. list-table::
   :header-rows: 1

   * - Figure (fC)
     - tt
     - ss
     - ff
     - fs
     - sf
   * - both sides, held, 0.6 V
     - -0.0132
     - -0.0356
     - -0.0042
     - -0.0422
     - 0.0091
   * - both sides, held, 1.2 V
     - -0.0385
     - -0.0361
     - -0.0424
     - -0.0610
     - -0.0134
   * - both sides, held, change
     - -0.0254
     - -0.0005
     - -0.0382
     - -0.0188
     - -0.0225
   * - both sides, floating, change
     - -0.0281
     - -0.0081
     - -0.0472
     - -0.0232
     - -0.0265
   * - no dummies, held, 0.6 V
     - -0.3221
     - -0.1903
     - -0.4321
     - -0.2748
     - -0.3604
   * - no dummies, held, change
     - 0.6043
     - 0.6663
     - 0.5713
     - 0.6564
     - 0.5438

   * - unit fingers, held, 0.6 V
     - -0.0210
     - -0.0109
     - -0.0418
     - -0.0157
     - -0.0283
   * - unit fingers, held, change
     - 0.0210
     - 0.0187
     - 0.0374
     - 0.0227
     - 0.0226
   * - unit fingers, floating, change
     - 0.0129
     - 0.0076
     - 0.0198
     - 0.0123
     - 0.0127

The dummies cut the change between levels by a factor of 11 or more at every corner. Half of that change reaches vi1, because a and c float together through phi2. That is 0.013 fC (held) and 0.014 fC (floating) at tt, and 0.024 fC at ff, so the gate alone misses the plan's 0.01 fC at tt, ff, fs and sf. The width study in Transmission gate nfet to pfet ratio finds no pfet width that meets it at every corner, and the input-network run of the design review decides the phase order. On opening, the unit fingers leave a change of about the same size as amret_tgate_s, with the opposite sign. They were drawn for S3's closing, while a and c float, which this bench does not show.

The charge left by amret_tgate_n at tt (held plate, 0.6 V, ideal drive) is compared with a hand calculation in tests/inject.test. Half of the nfet's channel charge alone gives -0.142 fC against the bench's -0.340 fC, which is a listed miss, because the overlap feedthrough is as large. Half the channel charge plus the overlap feedthrough of both devices on the capacitor side gives -0.290 fC, within the test's 30 %.

On-resistance
-------------

benches/tgate_ron.sp closes amret_tgate_s with 1 mV across it and sweeps its level from 0 V to VDD in steps of VDD/64. The table gives the extracted cell, from `signoff sim signoff/amret.toml ron` on 2026-12-23.

.. list-table::
   :header-rows: 1

   * - Level
     - tt (ohm)
     - ss (ohm)
     - ff (ohm)
     - fs (ohm)
     - sf (ohm)
   * - 0
     - 1580
     - 2282
     - 1226
     - 1651
     - 1518
   * - VDD/4
     - 2203
     - 3631
     - 1513
     - 2449
     - 2018
   * - VDD/2
     - 12068
     - 17921
     - 4705
     - 13027
     - 7809
   * - 3 VDD/4
     - 4255
     - 5290
     - 3301
     - 3756
     - 5037
   * - VDD
     - 2680
     - 3220
     - 2295
     - 2520
     - 2888
   * - largest
     - 14672
     - 17921
     - 7627
     - 13027
     - 16674

The extracted gate is about 0.5 kOhm above its schematic (1010 ohm at 0 V and tt), which is the resistance of the local-interconnect stripes and buses. Near mid-supply both devices are weak, and 18 kOhm with C1 is a time constant of 44 ns at ss, about a sixth of phi1.

The table covers the five sign-off corners. At -40 C with a 1.62 V supply the largest resistance near mid-supply is 1.09 MOhm at ss and 119 kOhm at ff (`signoff sim signoff/amret.toml ron --corner ss --at temp=-40 --at vdd=1.62`, and the same at ff, on 2026-12-24). Even the figure at ff is a time constant of about 0.3 us with C1, longer than the 217 to 235 ns that phi1s is high at the sign-off corners (Clock generator, section Bench), so the gate does not settle C1 within a phase at any process corner there and is not fit for that end of the range.
