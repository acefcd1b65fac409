Clock generator
===============

amret_clockgen makes the five switch phases of the op-amp and their complements from a 2 MHz clock. phi1s, phi1e and phi1 are high while CLK is high, and phi2e and phi2 while it is low. Each family rises together and falls in a fixed order, and the two families never overlap. Every cell is a sky130_fd_sc_hd cell instantiated from the PDK, and every delay is one clkinv_1 driving a MOS capacitor drawn with amret::moscap, so that the generator has few cells and few internal edges (AMRET architecture, section Clock generator).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Drives
   * - CLK
     - input
     - 2 MHz, 50 % duty cycle, CMOS levels
   * - phi1s, phi1sb
     - output
     - S1 and S2
   * - phi1e, phi1eb
     - output
     - S5
   * - phi1, phi1b
     - output
     - S6
   * - phi2e, phi2eb
     - output
     - S4
   * - phi2, phi2b
     - output
     - S3 and S7
   * - VDD, VSS
     - supply
     - 1.8 V and ground, also the substrate

Circuit
-------

A cross-coupled pair of gates holds the non-overlap. n1b = NAND(CLK, not y2) goes low when CLK rises and the phi2 chain has finished, and n2 = NOR(CLK, not x2) goes high when CLK falls and the phi1 chain has finished. Each of them drives a chain of two delay stages: n1b, x1 and x2 for phi1, and n2, y1 and y2 for phi2. A delay stage is a clkinv_1 whose output carries the gates of a row of 4 um / 5 um nfet fingers with source, drain and body on VSS. x1 and y1 carry 2 units of two fingers and x2 and y2 carry 3 units, about 0.67 pF and 1.0 pF of gate oxide. The nfet capacitor is full only above its threshold: a finger holds 156 fF of charge per 0.9 V on a falling node (1.8 V to 0.9 V) and 99 fF on a rising one (0 V to 0.9 V), so each stage is slower on its falling edge.

The delay nodes ramp over several ns, and one inverter after them still leaves edges of about 1.7 ns at ss, which the output cells turn into 100 ps or more of skew because their thresholds differ. Each tap is therefore sharpened by two stages, a clkinv_1 and a clkinv_2 or clkinv_4, into x1t, x2t and y2t, and inv_4 cells make x2s and y2s, their opposites.

.. list-table::
   :header-rows: 1

   * - Phase
     - Logic
     - Rises with
     - Falls with
   * - phi1s
     - not n1b and not x2
     - x2 (phi1)
     - n1b
   * - phi1e
     - x1 and not x2
     - x2 (phi1)
     - x1, one stage after n1b
   * - phi1
     - not x2
     - x2
     - x2, two stages after n1b
   * - phi2e
     - n2 and y2
     - y2 (phi2)
     - n2
   * - phi2
     - y2
     - y2
     - y2, two stages after n2

Each phase and its complement are driven by two clkbuf_2 cells fed from two nodes one inv_4 apart, and that inv_4 drives nothing else, so the pair differs by one lightly loaded stage. A pair of different cells one stage apart (for example and2b_1 with or2b_1) read up to 160 ps of skew at ss after extraction, and clkbuf_1 outputs behind an inv_2 read up to 121 ps at ss with 20 fF of route on each output. The generator has 30 cells, not counting the kit's tap cells.

.. list-table::
   :header-rows: 1

   * - Group
     - Cells
   * - latch
     - nand2b_2, nor2b_2
   * - delay stages
     - 4 clkinv_1, each with its MOS capacitor
   * - sharpening
     - 3 clkinv_1, clkinv_2, 2 clkinv_4, 2 inv_4
   * - gated phases
     - or2_1, nand2b_1, nand2_1, each with its own inv_4
   * - output buffers
     - 10 clkbuf_2

Layout
------

The standard cells sit in one row, placed by amret::cellrow with a sky130_fd_sc_hd__tapvpwrvgnd_1 at each end and at most 14 um between taps. Every pin gets one contact on its local interconnect and a metal2 drop to a metal1 track in a channel above the row, and nets whose spans do not meet share a track. The capacitor row sits above the channel, inside its own p+ guard ring, and each capacitor net joins its channel track through a metal3 strap to the right of the cell row. The cell is 118.4 um by 17.8 um (2,108 um2, set by the capacitor row) and passes drc, lvs and pex in `signoff run`. The layout check reads it with `rows 1` and finds its capacitor row enclosed, with a shorted dummy finger at each end.

The generator is extracted with capacitance only (parasitics "c" in signoff/amret.toml). Its wires are short against the kOhm of its drivers, while their resistance multiplied its simulation time. On an earlier, 21-cell version of the generator, "rc" took 96 s of CPU for the three periods of the bench at tt against 25 s for "c", and moved the skews by 5 ps or less and the leads by about 6 % (`signoff sim signoff/amret.toml clockgen`, 2026-12-24). That comparison was not repeated on the 30-cell generator.

Bench
-----

benches/clockgen.sp loads each output with the gates of the switch cells that it drives in the op-amp (S1 and S2 on phi1s, S5 on phi1e, S6 on phi1, S4 on phi2e, S3 and S7 on phi2), with both sides of every switch at mid-supply, and with 20 fF that stands for about 100 to 150 um of route until the op-amp is drawn. The bench runs three clock periods and reads every edge at mid-supply in the third. Every gap is printed and the smallest is a row, signed, so an overlap reads negative. A stuck output prints no figure that depends on it, and the run then fails. benches/cpu_per_period.tcl reads ngspice's analysis time from the log.

signoff/clockgen_benches.toml holds the rows. The smallest gap (at least 2 ns), the leads from phi1s to phi1e and from phi1e to phi1 (at least 2 ns each), the lead from phi2e to phi2 (at least 5 ns) and the five skews (at most 100 ps each) gate CI. The signed skews, spreads, duty cycles, supply current and CPU time are stretch rows. Figures from `signoff sim signoff/amret.toml clockgen` on 2026-12-24 (extracted):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - fs
     - sf
   * - Smallest gap (ns)
     - 9.37
     - 15.10
     - 6.50
     - 9.99
     - 8.92
   * - Skew phi1s / phi1e / phi1 (ps)
     - 44 / 39 / 30
     - 41 / 28 / 23
     - 52 / 38 / 34
     - 17 / 8 / 6
     - 75 / 61 / 54
   * - Skew phi2e / phi2 (ps)
     - 36 / 33
     - 44 / 27
     - 42 / 43
     - 17 / 8
     - 56 / 69
   * - Lead phi1s to phi1e (ns)
     - 4.32
     - 6.81
     - 2.94
     - 4.57
     - 4.09
   * - Lead phi1e to phi1 (ns)
     - 4.55
     - 7.59
     - 3.18
     - 4.96
     - 4.29
   * - Lead phi2e to phi2 (ns)
     - 10.46
     - 15.84
     - 7.45
     - 10.39
     - 10.59
   * - Spread of the phi1 rises (ps)
     - 354
     - 574
     - 245
     - 324
     - 402
   * - Duty cycle phi1s / phi1 / phi2 (%)
     - 45.7 / 47.5 / 48.4
     - 43.4 / 46.4 / 47.2
     - 46.9 / 48.2 / 48.9
     - 45.7 / 47.7 / 48.2
     - 45.6 / 47.3 / 48.6
   * - Supply current (uA)
     - 12.5
     - 11.2
     - 14.0
     - 12.3
     - 12.6
   * - CPU per period (s)
     - 2.9
     - 3.4
     - 3.0
     - 3.9
     - 3.7

The delays are sized at ff, where the leads are 2.9 ns and 3.2 ns against the 2.5 ns of the phase-order study, because the extracted wiring and the sharpening stages add about 0.4 ns to each. At the other corners the leads grow with the delays, to 6.8 ns and 7.6 ns at ss. The skews are largest at sf, where the slow pfets of the inv_4 stages lag, and they grow with the route on each output: at sf the worst reads 39 ps with no route, 75 ps with 20 fF and 118 ps with 40 fF (plain ngspice on copies of the bench's sf run, 2026-12-24). So the op-amp's clock routes must stay under about 30 fF each, and the skews must be read again at the switch pins of the extracted op-amp. The supply current includes the crowbar current of the cells that see the slow ramps. The CPU row varies with the load on the machine, because ngspice counts its own process time.

Hand calculations
-----------------

tests/clockgen_hand.test runs the schematic generator at tt and compares two figures with hand calculations, each within 30 %:

- The x1 stage, from the rise of n1b to the fall of x1 at mid-supply, against the charge of the node over the half swing divided by the mean on-current of clkinv_1 at VDD and VDD/2. The charge is that of four fingers of 4 um x 5 um, read on a slow ramp from 1.8 V to 0.9 V, plus two inverter inputs. It read 3.26 ns against 3.23 ns.
- The gap from the fall of phi1 to the rise of phi2e, against the Liberty delays (tt_025C_1v80) of the six cells on the longer path, less the two on the shorter, plus the hand delays of the y1 and y2 stages, y2 with the charge of a rising node. It read 8.31 ns against 6.41 ns, 23 % low, because the hand delay of the y2 stage takes a step at its input while y1 ramps over several ns.

The test also reads Liberty tables and interpolates them in both directions, and refuses a missing cell, a garbled or short table, a missing model parameter and a zero on-current.

Network with the generator
--------------------------

The planned input network of the phase-order study was run as a buffer with the extracted generator driving its switches, one generator for each copy (benches/network_clocked.sp), and with the ideal phases (benches/network_ideal.sp), both with the KLU solver at reltol 1e-6. Both are written by benches/network_decks.py and run from signoff/studies.toml. The table gives the buffer error V(OUT) - V(INP) in uV at the two levels and its change, from `signoff sim signoff/studies.toml network_clocked` and `network_ideal` on 2026-12-24.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ideal edges, low / high / change
     - Generator, low / high / change
   * - tt
     - 14.1 / 15.5 / 1.4
     - 1.7 / 14.1 / 12.5
   * - ss
     - -2.8 / -31.9 / -29.1
     - 4.8 / 13.2 / 8.3
   * - ff
     - 15.0 / 49.5 / 34.5
     - 0.7 / 17.1 / 16.4
   * - fs
     - 4.1 / -12.7 / -16.7
     - 11.0 / 21.3 / 10.3
   * - sf
     - 14.2 / 26.4 / 12.1
     - -5.6 / 7.2 / 12.8

With the generator's edges, the largest error is 21.3 uV (fs, upper level) and the largest change 16.4 uV (ff), about 0.02 fC at vi1 and 91 dB by the dc_gain row's method. Both are smaller than with the ideal edges, whose worst were 49.5 uV and 34.5 uV at ff. The 8 uV target for the change is still missed at every corner (8.3 uV at ss is the closest). These runs do not separate why the real edges do better. The candidates are the longer leads between phi1s, phi1e and phi1 (2.9 ns or more instead of 2.5 ns), the longer gaps, and the rising edges of each family, which are spread by 0.1 to 0.6 ns. With ideal 1 ns edges placed at the generator's timing, the review of the generator read a change of 23.9 uV at tt (see the design review, row C3), so the edges' shape matters as well as their times.

At ff, reltol 1e-5 (benches/network_clocked_loose.sp) moves the errors by 0.02 and 0.14 uV and the change by 0.12 uV, well inside 5 % of the gain row's margin, and halves the CPU time.

CPU time
--------

The generator costs far more CPU than the plan allows. The plan asks that the buffer with the generator take at most 3 times the CPU per clock period of the buffer with ideal edges, and it takes 7 to 10 times. Figures are ngspice's own analysis time per clock period (benches/cpu_per_period.tcl), from `signoff sim signoff/studies.toml` on 2026-12-24 at reltol 1e-6 with the KLU solver, two buffer copies in each deck:

.. list-table::
   :header-rows: 1

   * - Run
     - CPU per period (s)
   * - network_ideal at tt, beside network_clocked at tt and three small decks
     - 2.68
   * - network_clocked at tt, the earlier form with clkbuf_1 and inv_2 outputs, beside it
     - 27.75
   * - network_ideal at tt, beside the five corners of network_clocked and network_clocked_loose
     - 5.36
   * - network_clocked, the generator as built, five corners at once
     - 36.4 to 41.1 (tt 39.1)
   * - network_clocked_loose (reltol 1e-5) at ff, beside them
     - 21.1

CPU time grows with the load on the machine, so only runs made side by side compare, and they give 10.4 for the earlier form and 7.3 for the generator as built. The cause is the generator itself. In the network deck its earlier form raised the time points from about 420 to 1,340 per period and the cost of each from 6.4 to 20.7 ms, by the review's count (design review, row C2), because its cells add 182 transistors whose edges each force short steps. reltol 1e-5 halves the time at ff and moves the errors by under 0.2 uV.

For the op-amp's sign-off, one generator and one network at reltol 1e-6 come to about 14 s per period at tt, against the 3.6 s that AMRET architecture, section Budgets, plans for, so the planned 3,560 periods would take about 14 CPU hours. The sign-off table of step 7 must be planned again from these figures, and fewer cells and edges in the generator, reltol 1e-5 where a bench allows it, and fewer periods are the levers.

Budgets
-------

The generator draws 11.2 to 14.0 uA with its switch loads and 20 fF on each output, inside the 20 uA that the current budget gives it. Its 2,108 um2 come on top of 10,376 um2 for the capacitor array, 2,204 um2 for the gain core and about 380 um2 for the seven switches, which is about 15,070 um2 of cells before the op-amp's own wiring, against the 17,500 um2 budget and the 20,000 um2 row. The capacitor row makes the cell 118 um long, and two rows of capacitors would make it squarer when the op-amp is drawn.
