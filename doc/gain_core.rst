Gain stages and bias
====================

amret_gain_core holds the op-amp's three common-source stages and their bias. IBIAS (2 uA into the pin) flows into a diode-connected nfet, whose NMOS mirror sinks 4 uA from a diode-connected pfet. The pfet's mirror outputs are the current-source loads of A1, A3 and A2. A1 and A3 use one matched input pair, so that VREF (the output of A3, whose input is tied to it) tracks the switching point of A1. A2 is A1 scaled by 1.5 in width and current, so it has the same current density and the same switching point.

.. list-table::
   :header-rows: 1

   * - Branch
     - Devices (fingers of W/L in um)
     - Mirror units
     - Current (tt, extracted)
   * - IBIAS reference
     - nfet diode, 2 of 2/4
     - 1
     - 2 uA
   * - PMOS mirror reference
     - nfet mirror, 4 of 2/4, and pfet diode, 2 of 2/3
     - 2 of the NMOS unit, 1 of the PMOS unit
     - 3.97 uA
   * - A1
     - nfet input, 4 of 6/2, and pfet load, 8 of 2/3
     - 4
     - 15.85 uA
   * - A3
     - the same as A1, input tied to output
     - 4
     - 15.85 uA
   * - A2
     - nfet input, 6 of 6/2, and pfet load, 12 of 2/3
     - 6
     - 23.77 uA
   * - Total, IBIAS included
     -
     -
     - 61.43 uA

The ratios give IBIAS (1 + 2 + 2 (4 + 4 + 6)) = 62 uA. The loads sit in one common-centroid row, where only one net can have an odd number of units, and the reference takes the centre. A1 and A3 therefore carry 16 uA (4 units) and not the 13 uA of the plan's branch table. The plan puts A1 and A3 above 13 uA for the lag difference of the V1 and V2 sampling paths, which the sizing script checks with these stages (see Open points).

The input pair is sized for the offset budget. CDS leaves an input error of Vio/A1, where Vio is VREF minus the switching point of A1, and this error must have a sigma under 10 uV. A pair of 24 um / 2 um devices with 2 um / 3 um load fingers gives 5.2 uV after extraction (see below).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - vi1
     - metal2
     - input of A1
   * - vu1
     - metal2
     - output of A1
   * - vref
     - metal2
     - input and output of A3
   * - vi2
     - metal2
     - input of A2
   * - out
     - metal2
     - output of A2
   * - IBIAS
     - metal2
     - bias reference, 2 uA into the pin
   * - VDD, VSS
     - metal2
     - source tracks of the PMOS row and of the NMOS rows

Rows, pairs and mirrors
-----------------------

Every device of the core is drawn by amret::row. A row is one diffusion island of unit fingers. A unit is two fingers around one drain strip, with a source strip on each side, so neighbouring units share their source. A dummy finger at each end has its gate, source and drain on the source net, so that every real finger sees the same neighbours. The fingers' drains run down on metal1 to one metal2 track for each drain net, and their gates go up to pads. One gate net is a local interconnect bus across the pads, and several gate nets each have a metal2 track above the row. A mirror's reference drain rises to its gate bus, so the diode needs no track of its own. Every source strip has its own metal1 drop to a metal2 source track 1 um wide, the track furthest from the row, which is tied to the guard ring at both ends.

Note that the source track is needed for matching. The first layout joined the sources by a local interconnect bus tied to the ring at its ends. After extraction the middle units' sources then sat some mV above the outer ones. The same bench (`signoff sim signoff/amret.toml core`, 2026-12-23) read 2.28 mV of systematic Vio and 29.6 uA in A2's branch against 23.8 uA in the schematic. With the metal2 track the extracted Vio is -41 uV and every current is within 0.3 % of the schematic's.

amret::pair draws two devices of equal size on a common source, their units interleaved as a pattern of A and B (default ABBA). amret::mirror draws one diode-connected reference and its outputs at whole ratios of units. By default the odd net takes the centre, then the reference and the outputs take one place on each side in turn. A pattern can also be given, one net for each unit.

::

   amret::pair_draw {w 6 l 2 pattern ABBA ga vi1 gb vref da vu1 db vref}
   amret::mirror_draw {type pfet_01v8 w 2 l 3 reference pbias
       ratios {pbias 1 vu1 4 vref 4 out 6}}

.. list-table::
   :header-rows: 1

   * - Parameter
     - Generator
     - Default
     - Meaning
   * - type
     - all
     - nfet_01v8
     - nfet_01v8 or pfet_01v8
   * - w, l
     - all
     - 1, 0.5 (mirror 1, 1)
     - width and length of one finger (um)
   * - units, gates, drains
     - row
     - one unit A
     - label of each unit in order, and the gate and drain net of each label
   * - pattern
     - pair, mirror
     - ABBA, placed from the centre
     - order of the units
   * - ga, gb, da, db
     - pair
     - GA, GB, DA, DB
     - gate and drain nets of devices A and B
   * - reference, ratios
     - mirror
     - REF, {REF 1 OUT 2}
     - diode net, and the units of every net, the reference included
   * - source
     - all
     - VSS for nfets, VDD for pfets
     - source net
   * - tie
     - row, pair
     - 1
     - 1 ties the source track to the guard ring
   * - flip, at
     - all
     - 0, {0 0}
     - mirror the row in y (gates below), and the origin of its diffusion (um)
   * - ring, clearance
     - all
     - 0.41, 0.30
     - guard ring width and clearance (um)

These are refused with an error that names the limit: a finger under the kit minimum (0.42 um wide, 0.15 um long), an unknown device, a unit without a gate or drain net, a drain on the source net, a pair pattern with a letter other than A and B, with unequal units of A and B or with different centroids of A and B (such as AABB, ABAB or AABBBAAB, while ABBA, BAAB and ABBAABBA are legal), a pair whose drains are one net, a mirror ratio that is not a whole number of units, two nets with odd units (the row cannot centre both), and a given mirror pattern with the wrong units or a net off the centre. Each row sits in an amret::guard ring of its own kind. The draw procedures return the ring's outer box and the tracks, and an extent procedure gives the ring's box without drawing.

Layout
------

The PMOS load row (33 strips of 3.29 um pitch, 107 um) runs along the top in its n+ well ring. Below it, the NMOS bias mirror, the A1 and A3 pair and A2's input are three rows side by side, flipped so that their drains face the loads. Their substrate rings overlap where they meet and their source tracks join into one VSS track. Each stage's drain track is joined to its load's track by a metal3 strap, and a second via on the vref strap ties A3's gate track to its drain. The core is 2,204 um2.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Area
   * - amret_pair_a1
     - the A1 and A3 input pair alone
     - 299.7 um2
   * - amret_mirror_n
     - the NMOS bias mirror alone
     - 253.4 um2
   * - amret_mirror_p
     - the PMOS load mirror alone
     - 890.2 um2
   * - amret_row_a2
     - A2's input device alone
     - 220.2 um2
   * - amret_gain_core
     - the three stages and their bias
     - 2,204 um2

Every cell passes drc, lvs and pex in `signoff run`. The layout check finds every row, checks that it lies in a ring of its kind and that both of its end dummies are in place (doc/layout_check.rst).

Characterisation
----------------

benches/gain_core.sp runs on the extracted core. It closes A1 and A2 on themselves through inductors for their switching points, and reads VREF and the total current there. Each stage's gain is the ratio of output to input in a 1 Hz AC run. For the output levels vdd/2 - 0.3 V and vdd/2 + 0.3 V, a servo from the switching point sets each input, and a gain is printed only where the output is within 0.1 mV of its level. The branch currents come from a second operating point with both inputs at 0 V, vu1 and out held at their switching points and vref held at 0 V, so that each load's current flows into its holding source. The reference current is the rest of the supply current there, and A3's current is the rest of the total.

The figures below are from `signoff sim signoff/amret.toml core`, run on 2026-12-23 on the final layout. They are stretch rows of signoff/gain_core_benches.toml and gate nothing, except that the sigma of Vio/A1 is held to 10 uV as a stretch bar.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - fs
     - sf
   * - A1 gain at its switching point (V/V)
     - 169.8
     - 154.8
     - 172.2
     - 171.4
     - 167.9
   * - A1 gain, vu1 at vdd/2 - 0.3 V
     - 166.2
     - 142.8
     - 173.2
     - 166.1
     - 166.4
   * - A1 gain, vu1 at vdd/2 + 0.3 V
     - 169.7
     - 128.9
     - 180.5
     - 169.7
     - 169.8
   * - A2 gain at its switching point (V/V)
     - 169.8
     - 154.8
     - 172.2
     - 171.4
     - 167.9
   * - A2 gain, out at vdd/2 - 0.3 V
     - 166.2
     - 142.8
     - 173.2
     - 166.1
     - 166.3
   * - A2 gain, out at vdd/2 + 0.3 V
     - 169.7
     - 128.8
     - 180.5
     - 169.6
     - 169.7
   * - VREF (V)
     - 0.6472
     - 0.6117
     - 0.6708
     - 0.6751
     - 0.6193
   * - Vio without mismatch (uV)
     - -40.7
     - -40.6
     - -40.8
     - -40.7
     - -40.6
   * - PMOS mirror reference (uA)
     - 3.967
     - 3.958
     - 3.988
     - 3.971
     - 3.963
   * - A1 (uA)
     - 15.85
     - 15.80
     - 15.94
     - 15.86
     - 15.83
   * - A3 (uA)
     - 15.85
     - 15.80
     - 15.94
     - 15.86
     - 15.83
   * - A2 (uA)
     - 23.77
     - 23.70
     - 23.91
     - 23.79
     - 23.75
   * - Total, IBIAS included (uA)
     - 61.43
     - 61.26
     - 61.79
     - 61.49
     - 61.37

The gain is lowest at ss with the output at vdd/2 + 0.3 V, where 0.51 V across the load at 1.62 V and 125 C brings it near the edge of saturation. A1^2 A2 is still about 127 dB there.

Over 40 mismatch samples at tt, Vio has a sigma of 885 uV and Vio/A1 a sigma of 5.21 uV, against the 10 uV budget. The 40-sample sigma has a standard error of about 11 %. The bench takes 30 s of CPU for the five corners and 40 samples.

tests/gain_core.test holds the bench to three hand calculations on the extracted core at tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Hand calculation
     - Tolerance
   * - A1 gain at its switching point
     - 169.77 V/V
     - gm/(gds of the input fingers + gds of the load fingers) from the operating point, 169.77 V/V
     - 2 %
   * - Total current
     - 61.43 uA
     - IBIAS times the sum of the mirror ratios, 62 uA
     - 5 %
   * - Branch currents (reference, A1, A3, A2)
     - 3.97, 15.85, 15.85, 23.77 uA
     - 4, 16, 16, 24 uA
     - 5 %
   * - Vio
     - -40.65 uV
     - VREF minus the crossing of an open-loop DC sweep of A1 in 0.1 uV steps, -40.60 uV
     - 5 %

Note that A1's current moves the shared VSS track, and with it VREF, by about 50 uV between A1 at its switching point and A1 with vu1 near VDD. A1 and A3 sit on the same track, so Vio does not change, but a bench that reads VREF must read it with A1 at the same point.

Open points
-----------

The review of these sizes (doc/design_review.rst, rows G1 to G3) ran the schematic core inside a whole op-amp and read a lag difference of the V1 and V2 sampling paths of up to 16.0 ns with ideal switches and 20.1 ns with the gate cells as S1 and S2. The sizing script (doc/sizing.rst) reads 7.9 to 10.4 ns with ideal switches at the five corners, within the 16 ns budget, and keeps the pair and the currents. The lag with the gate cells belongs to the switch study of step 6. At -40 C with a 1.62 V supply the input switches fail at every process corner. The stages have not been run at the crossings with the bench above, and their noise has not been measured.
