# AMRET

AMRET, the Analog Matched Replica-Element Toolkit, is a Tcl library of Magic layout generators for matched analog primitives on SKY130 (sky130A), and the switched-capacitor CDS precision op-amp that is built from them. Every primitive size that the op-amp uses is also built as a cell of its own, with a hand-written SPICE netlist, and signed off on its own.

The generators run inside Magic as the Tcl package `amret` in lib/amret. The transmission gate, the guard rings, the common-centroid capacitor array, the matched pairs and mirrors, the amplifier stages with their bias and the non-overlapping clock generator are built now. The op-amp follows, and signoff/pending lists every part of the specification that is still open.

## Setting up

You need these tools on your PATH, and the sky130A PDK under `$PDK_ROOT` (default /opt/pdk):

| Tool | Used for |
|---|---|
| Magic | drawing the layouts, DRC, extraction |
| Netgen | LVS |
| ngspice | benches and characterisation |
| KLayout | the kit's DRC deck |
| OpenVAF | the Verilog-A model |
| xschem | the op-amp symbol |
| tclsh with tcllib | the test runner and the generators' own tests |
| signoff | the project's sign-off command, installed on the machine |

Two commands do everything:

```
make          # builds every layout, GDS and netlist from source into build/
make test     # runs the own tests, then signoff run signoff/amret.toml
```

`make` first runs `make sizing`, the sizing script (doc/sizing.rst), which takes about 5 minutes of CPU and rewrites sizing/sizes.tcl only when a size changes. The layouts read the array's unit counts and the input pair's finger size from it.

`make test` also runs `make check-layout`, the layout check of guard rings, dummy capacitors and dummy switches (doc/layout_check.rst), and prints signoff/pending at its end. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. `make check` runs the own tests alone, `make cells` draws every layout without sizing first, `make clean` removes build/, and `make amret_tgate_s` builds one cell.

## Using the generators

Load the package in Magic with the sky130A technology, then call a generator in the cell that you edit. Each generator has a defaults, a check and a draw procedure, in the manner of the PDK's device generators. The check refuses illegal parameters with an error that names the limit.

```
lappend auto_path /path/to/amret/lib
package require amret
amret::tgate_draw {wn 0.84 wp 1.68 l 0.15 dummies A}
```

### amret::tgate

An nfet_01v8 and a pfet_01v8 in parallel, with half-size dummy switches whose source and drain are shorted to the side that they serve and whose gates are on the opposite clock. The nfets sit in a p+ substrate ring to VSS and the pfets in an n+ well ring to VDD.

| Parameter | Default | Meaning |
|---|---|---|
| wn, wp | 0.84, 1.68 | nfet and pfet widths (um) |
| l | 0.15 | gate length of both (um) |
| fingers | 1 | fingers of each main device, each 1/fingers of its width, on one island |
| dummies | both | side that carries dummies: A, B, both or none |
| ring, clearance | 0.41, 0.30 | width of each tap ring, and its clearance to the devices (um) |

A width or length under the kit minimum (0.42 um, 0.15 um), a dummy or finger narrower than 0.42 um, a ring under 0.29 um or closer than 0.30 um, and an unknown side are refused. So the smallest gate with dummies has an nfet of 0.84 um / 0.15 um.

| Port | Description |
|---|---|
| A, B | the two sides of the switch |
| CK | nfet gate and dummy pfet gate, high when the switch is closed |
| CKB | pfet gate and dummy nfet gate |
| VDD, VSS | well and substrate rings |

### amret::guard

A closed ring of tap with contacts all round, around a box given as `{x1 y1 x2 y2}` in um: kind p is a p+ substrate ring (to VSS), kind n an n+ ring with the n-well under the ring and all that it surrounds (to VDD). Its parameters are kind, around, width (default 0.41 um, at least 0.29 um) and clearance (default 0.30 um, at least 0.30 um). It returns the ring's outer box.

### amret::capcc

A common-centroid array of cap_mim_m3_1 units for several capacitors, inside a complete ring of dummy units whose plates are tied to one net. Each capacitor is named with its unit count, its two nets and the net of its bottom plate (metal3). Its units are placed in pairs through the centre of the core, so its centroid is the centre of the array, and spread over the core.

```
amret::capcc_draw {rows 2 columns 4 capacitors {
    CA {units 4 nets {TA BA} bottom BA}
    CB {units 4 nets {TB BB} bottom BB}
}}
```

Its parameters are capacitors, w and l of a unit (default 10 um, at least 1 um), rows and columns of the core (chosen when left out) and dummy (default VSS). An odd unit count needs a core with a centre unit, and only one capacitor can take it. A single capacitor is allowed, so the smallest array is one unit, and two capacitors need 3 units at least. Top-plate ports are on metal3 at the left edge and bottom-plate ports at the right edge. Where a port's bus crosses a single track, as on a core of one row, it is lengthened to the kit's minimum metal3 area (met3.6). doc/capcc.rst describes the placement, the wiring and the extracted figures.

### amret::row, amret::pair and amret::mirror

amret::row draws a row of unit fingers on one diffusion island, inside a guard ring of its own kind. A unit is two fingers around a drain strip, neighbouring units share a source strip, and a dummy finger at each end has its gate, source and drain on the source net. Drains and separate gates have metal2 tracks, and every source strip drops to a 1 um metal2 source track tied to the ring. amret::pair interleaves two equal devices in a pattern of A and B (default ABBA). amret::mirror places a diode-connected reference and its outputs, at whole ratios of units, about the centre of the row.

```
amret::pair_draw {w 6 l 2 pattern ABBA ga vi1 gb vref da vu1 db vref}
amret::mirror_draw {type pfet_01v8 w 2 l 3 reference pbias ratios {pbias 1 vu1 4 vref 4 out 6}}
```

A finger under the kit minimum, an unknown pattern, unequal units of A and B, a pair pattern whose A and B centroids differ (AABB and ABAB are refused, ABBA and ABBAABBA are legal), a ratio that is not a whole number, and two nets with odd units, which the row cannot centre, are refused. The draw procedures return the ring's box and the tracks, for wiring at the level above. doc/gain_core.rst gives every parameter.

### amret::moscap

A row of MOS capacitor units drawn with amret::row. Each unit is two fingers whose gate is the capacitor's net and whose source and drain sit on the rail (VSS for nfet_01v8, VDD for pfet_01v8) with the body, and each end of the row has a shorted dummy finger. The units of each net are given as a count.

```
amret::moscap_draw {w 4 l 5 units {x1 2 x2 3 y1 2 y2 3}}
```

A net given twice, a net on the rail, a count that is not a whole number of 1 or more and an unknown device are refused. The row's gate tracks are above it and its source track below, tied to the ring at both ends.

### amret::cellrow

A row of kit standard cells (sky130_fd_sc_hd), instantiated from the PDK and never copied, with a sky130_fd_sc_hd__tapvpwrvgnd_1 at each end and wherever a cell would end more than 14 um from the last tap. Each cell is given as a name, a type and its pins with their nets. Every signal pin gets one contact on its local interconnect, read from the kit's LEF, and a metal2 drop straight up to a metal1 track in a channel above the row. Nets whose spans do not meet share a track, and `reach` extends a net's track to a given x, for a strap from above.

```
amret::cellrow_draw {cells {
    {i1 sky130_fd_sc_hd__clkinv_1 {A in Y mid}}
    {i2 sky130_fd_sc_hd__clkinv_1 {A mid Y out}}
}}
```

An unknown cell, a cell of another library, a pin without a net or given twice, a garbled LEF and a reach for a net that no pin carries are refused. The drops must be 0.40 um apart, and the placement takes pins from the left, so a few dense cells (nor3_1 among them) are refused although a placement exists (a listed miss, see tests/misses.txt). Cells whose pin lies only beside the power rail (and3, or3 and similar) cannot be contacted.

## Cells

| Cell | Contents |
|---|---|
| amret_tgate_s | gate of 0.84/0.15 um and 1.68/0.15 um, dummies on both sides |
| amret_tgate_a | the same gate with dummies on side A only |
| amret_tgate_n | the same gate without dummies, for the injection bench |
| amret_tgate_u | the same gate with dummies on both sides and each main device as two fingers of 0.42/0.15 um and 0.84/0.15 um, for S3 |
| amret_guard_p | an nfet of 2/0.5 um in a substrate ring |
| amret_guard_n | a pfet of 2/0.5 um in a well ring |
| amret_capcc_opamp | the op-amp's C1 and C2 (12 units each), Ct, Ch and Cf (6 units each) on a 6 x 7 core in an 8 x 9 ring of dummies, as sizing/sizes.tcl sets them |
| amret_capcc_pair | two capacitors of 4 units on a 2 x 4 core in a 4 x 6 ring |
| amret_pair_a1 | the input pair of A1 and A3, 4 fingers of 6/2 um each, ABBA |
| amret_mirror_n | the NMOS bias mirror, IBIAS diode and a 1:2 output, fingers of 2/4 um |
| amret_mirror_p | the PMOS load mirror, reference and outputs at 1:4:4:6, fingers of 2/3 um |
| amret_row_a2 | A2's input device, 6 fingers of 6/2 um |
| amret_gain_core | A1, A2 and A3 with their bias, ports vi1, vu1, vref, vi2, out, IBIAS, VDD and VSS |
| amret_clockgen | the non-overlapping clock generator, 30 sky130_fd_sc_hd cells and four MOS delay capacitors, ports CLK, phi1s, phi1sb, phi1e, phi1eb, phi1, phi1b, phi2e, phi2eb, phi2, phi2b, VDD and VSS |

Each cell has a build script in layout/ and a netlist in cells/. The build stops when Magic's DRC finds an error. Ports are labelled in the top cell, on metal1 in the gate and ring cells, on metal3 in the arrays and on metal2 in the rows and the gain core.

## Sign-off

signoff/amret.toml lists the cells and includes signoff/amret.limits.toml, an unchanged copy of the locked specification. The gate's injection and on-resistance benches are stretch rows in signoff/tgate_benches.toml, measured after extraction at every corner. The capacitor array's ratio bench is in signoff/capcc_benches.toml, the gain core's bench (gains, VREF, branch currents, and the sigma of Vio/A1 over 40 samples) in signoff/gain_core_benches.toml, and the clock generator's bench in signoff/clockgen_benches.toml. The generator's gap and its five complement skews are rows of the project's own configuration and gate CI. Stretch rows are measured and printed and gate nothing.

Studies that gate nothing run outside CI from signoff/studies.toml, which includes signoff/amret.toml, the benches of the second review of the plan (signoff/review_benches.toml) and the input network on the real stages (signoff/network_benches.toml, with the shared network in benches/network.inc). `make studies` runs each of them and keeps what it prints in build/studies. A whole run takes about 110 minutes on 8 cores, a quarter of it in the breakdown at tt and ff and a fifth in the network driven by the clock generator. The figures are in the design review (doc/design_review.rst, Input network on the real stages) and in doc/clockgen.rst. You can run one study with `signoff sim signoff/studies.toml network_orders`.

| Document | Contents |
|---|---|
| doc/tgate.rst | the transmission gate, its layout and its extracted figures |
| doc/tgate_ratio.rst | the study of the gate's nfet to pfet ratio |
| doc/capcc.rst | the capacitor array, its placement, its wiring and its extracted figures |
| doc/gain_core.rst | the rows, pairs and mirrors, the gain stages and their bias, and their extracted figures |
| doc/layout_check.rst | the layout check, what it reads and what it reports |
| doc/clockgen.rst | the clock generator, its layout, its bench and its figures with the input network |
| doc/sizing.rst | the sizing script, its comparisons with ngspice, and the sizes and budgets that it sets |
| doc/design_review.rst | the project's review table of the architecture, and the changes to the plan |

## Tests

`tclsh tests/run.tcl` runs every tests/*.test file in its own tclsh and ends with the line "N passed, N failed, N skipped". A test named in tests/misses.txt with its reason is a listed miss: it is shown and does not fail the run. Inputs written for the tests are in tests/cases/.
