Common-centroid capacitor array
===============================

amret::capcc draws a common-centroid array of cap_mim_m3_1 units for several capacitors inside a complete ring of dummy units. Every position of the core holds one unit. Positions pair up through the centre of the core, and each capacitor takes whole pairs, so its centroid is the centre of the array exactly. The pairs are then swapped until no swap spreads the units of a capacitor further, scored by the sum of 1/d^2 over every two units of one capacitor. A capacitor with an odd unit count takes the centre unit of a core with odd rows and columns. Positions that no capacitor needs are dummies too.

The op-amp's array places C1, C2, Ct, Ch and Cf on a 6 x 7 core as follows (row 0 at the bottom, the dummy ring not shown):

::

   5  C2  C1  Ch  Ct  C1  C2  C1
   4  Cf  Ct  C2  C1  Cf  Ch  C2
   3  C2  C1  Cf  Ch  C2  Ct  C1
   2  C1  Ct  C2  Ch  Cf  C1  C2
   1  C2  Ch  Cf  C1  C2  Ct  Cf
   0  C1  C2  C1  Ct  Ch  C1  C2

Using the generator
-------------------

You name each capacitor with its unit count, its two nets and the net of its bottom plate (metal3). The top plate is the other net.

::

   amret::capcc_draw {
       rows 6 columns 7 capacitors {
           C1 {units 12 nets {vi1 a} bottom a}
           C2 {units 12 nets {vref c} bottom c}
       }
   }

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - capacitors
     - none
     - name and {units N nets {NET NET} bottom NET} for each capacitor
   * - w, l
     - 10, 10
     - capm width and length of one unit (um)
   * - rows, columns
     - chosen
     - size of the core without the ring; left out, the least waste and then the squarest grid is taken
   * - dummy
     - VSS
     - net that ties both plates of every dummy

These are refused with an error that names the limit: a unit under the kit minimum of 1 um, an odd unit count on a core without a centre unit, a second odd count, more units than the core holds, a bottom plate on a net that the capacitor does not have, a net on a top plate and on a bottom plate (the dummy net counts as a bottom net), and a unit too short for its tracks. Because two odd counts are refused, two capacitors need 3 units at least. A single capacitor of one unit is legal. The generator returns the cell's bounding box.

Layout
------

Each unit is a capm plate over a metal3 bottom plate, which encloses it by 0.14 um and runs 0.45 um further out on the left. That strip holds the via2 of the bottom plate and, on a dummy, the via3 that ties the top plate down to it. Unrelated metal3 must stay 1.34 um from a capm (capm.11 in Magic's rules), which sets the pitch at 11.8 um across and 11.5 um up for 10 um units.

Every row of the core carries one metal4 track for each top-plate net across all of its units, and a unit's MIM contact lies under the track of its own net only. Every row carries one metal2 track for each bottom-plate net and the dummy net under its units, and a unit's via2 lands on the track of its own net. The dummy net's track runs last, furthest from the dummy tie. The rows of the ring carry the dummy net's track alone. So no wire changes layer inside the array, and every unit of a capacitor sees the same tracks. The top-plate tracks end on metal3 buses at the left edge and the bottom-plate tracks on metal3 buses at the right edge, where the ports are labelled. The tracks follow the order in which the capacitors are named.

Each bus is 0.40 um wide and spans its tracks. On a core of one row a signal net's bus crosses a single track, so it is lengthened about that track to 0.60 um to meet the kit's minimum metal3 area of 0.24 um2 (met3.6). The generator chooses one row for 1 and 2 units and for every odd total that is prime, such as 3, 5, 7, 11 and 13. Every bus of a core with two rows or more crosses two tracks or more and is longer than that already.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Capacitors
     - Core and ring
     - Area (um2)
   * - amret_capcc_opamp
     - C1 and C2 of 12 units, Ct, Ch and Cf of 6
     - 6 x 7 inside 8 x 9
     - 10,376
   * - amret_capcc_pair
     - CA and CB of 4 units
     - 2 x 4 inside 4 x 6
     - 3,354

.. list-table::
   :header-rows: 1

   * - Port of amret_capcc_opamp
     - Plate
     - Capacitors
   * - vi1
     - top
     - C1, Ct
   * - vref
     - top
     - C2
   * - h
     - top
     - Ch
   * - vi2
     - top
     - Cf
   * - a, c, t, vu1, OUT
     - bottom
     - C1, C2, Ct, Ch, Cf
   * - VSS
     - both plates of the 30 dummies
     -

amret_capcc_pair has the ports TA and BA (top and bottom of CA), TB and BB (of CB) and VSS. The areas come from the sign-off LVS (`signoff run signoff/amret.toml --only drc,lvs,pex`, 2026-12-23), where both cells pass drc, lvs and pex. Both keep parasitics = "c", because Magic's resistance extraction can fail on a cell without MOS devices.

Extracted figures
-----------------

benches/capcc_ratio.sp holds every net of amret_capcc_opamp at mid-supply, drives one bottom plate with 1 V of AC at 1 MHz, and reads the current into the top plate of the same capacitor. So each value is the capacitance between the capacitor's two nets, wiring included. The table gives the extracted cell, from `signoff sim signoff/amret.toml capcc` on 2026-12-23. fs and sf use the nominal passives and read as tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - fs
     - sf
   * - C1 (fF)
     - 2492.1
     - 2828.3
     - 2179.1
     - 2492.1
     - 2492.1
   * - C2 (fF)
     - 2491.0
     - 2827.2
     - 2178.0
     - 2491.0
     - 2491.0
   * - Cf (fF)
     - 1245.5
     - 1413.6
     - 1089.1
     - 1245.5
     - 1245.5
   * - C1/Cf
     - 2.0008
     - 2.0007
     - 2.0009
     - 2.0008
     - 2.0008
   * - C2/Cf
     - 1.9999
     - 1.9999
     - 1.9999
     - 1.9999
     - 1.9999

Over 40 mismatch samples at tt, C1/Cf has a sigma of 0.00051 and C2/Cf one of 0.00055 (0.026 % and 0.027 %). The kit's model gives each 10 um unit a sigma of 0.046 %, so a 12-unit and a 6-unit capacitor should differ by 0.023 %. The 40 samples read 13 % higher than that, a little more than the 11 % standard error of a sigma taken from 40 samples.

tests/capcc.test holds C1 at tt to a hand calculation: 12 units of 206.045 fF from the model's nominal capacitance per area and edge bias, plus the 19.57 fF of wiring between vi1 and a that the sign-off extraction gives, is 2492.11 fF, and the bench reads 2492.11 fF. The test fails outside 0.5 %. A bench that read the current of the driving source instead would add the rest of a's wiring, 256.8 fF or 10.3 %.

The wiring adds 19.6 fF to C1 (0.8 %), 18.4 fF to C2 and 9.3 fF to Cf, nearly in proportion, so C1/Cf reads 2.0008 and C2/Cf 1.9999. The largest couplings at the top plates are between neighbouring metal4 tracks (33 fF from vi1 to vref and 34 fF from vi2 to h), then 18 to 24 fF from each top-plate track to the bottom plates and dummies that it crosses. vi1 couples 8.7 fF to vi2. These load vi1 and vi2 with capacitance to low-impedance nodes, which lowers the op-amp's gain through Cs/(Cs + Cvi1), so the sizing script must count them in Cvi1.
