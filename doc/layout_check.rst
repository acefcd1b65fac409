Layout check
============

The layout check reads the built GDS of every cell in Magic and looks for what LVS cannot see: a guard ring that is open or missing, a dummy capacitor left out of an array's ring or wired as a working capacitor, a row of fingers without its end dummies, and a transmission gate whose dummies are missing, misplaced or of the wrong width. Sign-off LVS drops shorted dummies, so their presence and size are checked here. The check reads drawn geometry and Magic's extraction of it, never the generators' bookkeeping.

You run it on every cell of the Makefile with:

::

   make check-layout

It prints one line starting with FAIL for each finding, with coordinates in um, and closes with "N passed, N failed", where N failed is the number of findings and N passed the number of checks that found nothing. It exits non-zero on any finding, on a layout that it cannot read, and when it was given no layout. `make test` runs it after the own tests.

What is checked
---------------

Each file is read into Magic, the contents of every sky130_fd_sc_* cell are erased (standard cells carry their own taps), and the top cell is flattened and extracted in build/check.

.. list-table::
   :header-rows: 1

   * - Check
     - Finding
   * - Every MOS gate outside standard cells is extracted as a device.
     - nfet gate at (x, y) um in CELL is not extracted as a MOS device
   * - Every nfet is enclosed by a closed p+ tap ring, and every pfet by a closed n+ tap ring inside nwell. The plane is cut along every tap edge and flooded from the border, so a gap of one grid step opens the ring.
     - guard ring missing around nfet at (x, y) um in CELL
   * - A transmission gate has one main nfet and one main pfet, and one dummy of each kind on each declared side (port A or B, labelled on metal1), at half the main device's width within 1 %, and no dummy elsewhere. A dummy is a device whose source and drain are one net.
     - dummy nfet missing on side A of CELL
   * - A capacitor array has the declared number of rows and columns of MIM units, counted on a grid fitted to the unit positions, and a dummy at every position of its outer ring. A dummy is a unit whose two plates, the two terminals of the capacitor that Magic extracts there, are on one net.
     - dummy capacitor missing at row 0 column 3 in CELL, or for a working unit dummy capacitor missing at row 1 column 0 in CELL (the unit there has its plates on two nets, TA and VSS)
   * - Each capacitor of an array (its units grouped by their two extracted nets, dummies left out) has its centroid at the centre of the array within a tenth of a pitch along each axis.
     - centroid of vi1/a off centre by (0.111, 0.000) pitch in CELL
   * - A cell declared with rows has that number of rows, each an island of diffusion with two or more gates.
     - CELL has 1 row of two or more fingers, declared 2
   * - The outermost device at each end of a row is a dummy. Its gate, source and drain are on one net, and its width equals that of the inner fingers.
     - end dummy missing at the left end of the nfet row at (x, y) um in CELL
   * - Every cell has a declaration.
     - no declaration for CELL

check/cells.tcl declares, for each cell, the sides of a transmission gate that carry dummies, the size of a capacitor array with its ring and the number of rows of fingers. A cell without gates, arrays or rows is declared with an empty entry. Set AMRET_CELLS to read another table, as the tests do.

The row generator in lib/amret/row.tcl ends every row with a dummy finger whose gate, source and drain are on the source net. LVS drops that shorted device, so you declare the rows of a cell (for example amret_pair_a1 {rows 1}) to have this check look for it. A lone device in its own ring is no row and is not counted. The fingers of a row are ordered along the axis of their gates, and the first and the last must each be a dummy as wide as the inner fingers, or as the other end in a row of two. The widths are compared exactly in extracted units. A finding gives the end and a corner of the outermost gate, followed by the nets or the widths that are wrong, as in

::

   end dummy missing at the left end of the nfet row at (0.935, 0.000) um in row_left_out (gate on GA, diffusion on DA and VSS)

When the dummy finger is not drawn, the outermost gate is that of the first unit. A rows value that is not a whole number of 1 or more stops the check before any layout is read.

A unit on the ring of an array whose plates are on two nets is a working capacitor, so its position is reported as a missing dummy, with the two nets. An array drawn by the kit's own generator (sky130_fd_pr__cap_mim_m3_1 with nx 3 and ny 3) joins the units of each column into one capacitor, so all eight positions of its ring are reported. The check does not judge the net that a dummy is tied to. A dummy on VDD among dummies on VSS passes, and so does one with both plates on a signal net, because a shorted unit still gives the outer core units the same surroundings. The check prints the nets of the ring with the number of dummies on each, as in

::

   amret_capcc_pair: dummy ring tied to VSS (16)

so you can find a dummy on an unexpected net there. The array generator ties every dummy to its dummy net.

On the cells built on 2026-12-23, make check-layout prints 404 passed, 0 failed in 4 s. The amret_capcc_opamp array reads 8 rows and 9 columns at 11.8 um by 11.5 um, with every capacitor's centroid at the centre and all 30 ring units tied to VSS.

Faults
------

Two faults of signoff/amret.toml run this check. no_guard_ring replaces the ring of amret_guard_p by a small tap ring beside the device, so that the substrate is still tied and the cell passes Magic's DRC, and the check reports "guard ring missing". no_dummy_cap leaves one unit of the bottom row out of every array, and the check reports "dummy capacitor missing at row 0 column 3". Both patches are in tests/faults.

Limits
------

- Only psubdiff and nsubdiff count as tap, so a ring of thick-oxide tap is reported missing.
- Only cap_mim_m3_1 units are read. An array of cap_mim_m3_2 stops the check with an error.
- A main device drawn as several fingers counts as several main devices, so the unit-finger gate needs the check to group its fingers first.
- An inner position left empty is not reported by position. It shows as a shifted centroid or, in LVS, as a missing unit.
- A row end passes whenever its gate, source and drain share a net, even when that net is not the row's source.
- Units are grouped by the net names that Magic extracts, so two plates that are labelled alike but not wired together count as one capacitor here, and a ring unit whose two plates carry one label but no wiring between them passes as a dummy. LVS catches the open.
- A dummy tied to a signal net passes. It adds its plate parasitics to that net, which only the printed ring nets show.
