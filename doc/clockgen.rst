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

A cross-coupled pair of gates holds the non-overlap. n1b = NAND(CLK, not y2) goes low when CLK rises and the phi2 chain has finished, and n2 = NOR(CLK, not x2) goes high when CLK falls and the phi1 chain has finished. Each of them drives a chain of two delay stages: n1b, x1 and x2 for phi1, and n2, y1 and y2 for phi2. A delay stage is a clkinv_1 whose output carries the gates of a row of 4 um / 5 um nfet fingers with source, drain and body on VSS. x1 and y1 carry 2 units of two fingers and x2 and y2 carry 3 units, about 0.3 pF and 0.45 pF in inversion. The nfet capacitor is full above its threshold, so each stage is slower on its falling edge than on its rising one.

The delay nodes ramp over several ns, and one inverter after them still leaves edges of about 1.7 ns at ss, which the output cells turn into 100 ps or more of skew because their thresholds differ. Each tap is therefore sharpened by two stages, a clkinv_1 and a clkinv_2 or clkinv_4, into x1t, x2t and y2t.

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

Each phase and its complement are driven by two clkbuf cells fed from two nodes one inv_2 apart, and that inv_2 drives nothing else. The buffer behind the inv_2 is a clkbuf_2, which wins back most of its delay. A pair of different cells one stage apart (for example and2b_1 with or2b_1) read up to 160 ps of skew at ss after extraction, against about 77 ps for this form. The generator has 30 cells, not counting the kit's tap cells.

.. list-table::
   :header-rows: 1

   * - Group
     - Cells
   * - latch
     - nand2b_2, nor2b_2
   * - delay stages
     - 4 clkinv_1, each with its MOS capacitor
   * - sharpening
     - 3 clkinv_1, clkinv_2, 2 clkinv_4, 2 inv_2
   * - gated phases
     - or2_1, nand2b_1, nand2_1, each with its own inv_2
   * - output buffers
     - 6 clkbuf_1, 4 clkbuf_2

Layout
------

The standard cells sit in one row, placed by amret::cellrow with a sky130_fd_sc_hd__tapvpwrvgnd_1 at each end and at most 14 um between taps. Every pin gets one contact on its local interconnect and a metal2 drop to a metal1 track in a channel above the row, and nets whose spans do not meet share a track. The capacitor row sits above the channel, inside its own p+ guard ring, and each capacitor net joins its channel track through a metal3 strap to the right of the cell row. The cell is 2,167 um2 and passes drc, lvs and pex in `signoff run`. The layout check reads it with `rows 1` and finds its capacitor row enclosed, with a shorted dummy finger at each end.

The generator is extracted with capacitance only (parasitics "c" in signoff/amret.toml). Its wires are short against the kOhm of its drivers, while their resistance multiplied its simulation time. On an earlier, 21-cell version of the generator, "rc" took 96 s of CPU for the three periods of the bench at tt against 25 s for "c", and moved the skews by 5 ps or less and the leads by about 6 % (`signoff sim signoff/amret.toml clockgen`, 2026-12-24). That comparison was not repeated on the 30-cell generator.

Bench
-----

benches/clockgen.sp loads each output with the gates of the switch cells that it drives in the op-amp (S1 and S2 on phi1s, S5 on phi1e, S6 on phi1, S4 on phi2e, S3 and S7 on phi2), with both sides of every switch at mid-supply. The wiring between the generator and the switches is not included. The bench runs three clock periods and reads every edge at mid-supply in the third. The gap is signed, so an overlap reads negative. A stuck output prints no figure that depends on it, and the run then fails. benches/cpu_per_period.tcl reads ngspice's analysis time from the log.

signoff/clockgen_benches.toml holds the rows. The gap (at least 2 ns) and the five skews (at most 100 ps each) gate CI. The signed skews, leads, spreads, duty cycles, supply current and CPU time are stretch rows. Figures from `make test` on 2026-12-24 (extracted, in the run that ended with SIGNOFF FAIL on the op-amp's own rows only):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - fs
     - sf
   * - Smallest gap (ns)
     - 9.34
     - 15.11
     - 6.47
     - 9.98
     - 8.91
   * - Skew phi1s / phi1e / phi1 (ps)
     - 47 / 49 / 50
     - 74 / 71 / 76
     - 42 / 39 / 46
     - 43 / 48 / 47
     - 63 / 49 / 50
   * - Skew phi2e / phi2 (ps)
     - 52 / 51
     - 75 / 77
     - 43 / 42
     - 49 / 48
     - 54 / 58
   * - Lead phi1s to phi1e (ns)
     - 4.33
     - 6.84
     - 2.92
     - 4.58
     - 4.11
   * - Lead phi1e to phi1 (ns)
     - 4.54
     - 7.54
     - 3.21
     - 4.95
     - 4.27
   * - Lead phi2e to phi2 (ns)
     - 10.44
     - 15.81
     - 7.44
     - 10.39
     - 10.59
   * - Spread of the phi1 rises (ps)
     - 311
     - 508
     - 202
     - 291
     - 360
   * - Duty cycle phi1s / phi1 / phi2 (%)
     - 45.7 / 47.5 / 48.4
     - 43.4 / 46.4 / 47.2
     - 46.9 / 48.2 / 48.9
     - 45.7 / 47.7 / 48.2
     - 45.6 / 47.4 / 48.6
   * - Supply current (uA)
     - 11.5
     - 10.3
     - 12.9
     - 11.4
     - 11.6

The leads are longer than the 2.5 ns of the phase-order study, because the extracted wiring and the sharpening stages add about 0.4 ns to each delay. The skew of each phase is worst on one edge at every corner (the complement of the phi1 family leads on the rising edge of the phase, and phi2b lags on the falling edge of phi2), and ss gives the largest values. The supply current includes the crowbar current of the cells that see the slow ramps. The CPU row varies with the load on the machine, because ngspice counts its own process time, and read 11.8 s per period for the bench alone at tt (35.3 s for three periods, 15,317 accepted time points).

Hand calculations
-----------------

tests/clockgen_hand.test runs the schematic generator at tt and compares two figures with hand calculations, each within 30 %:

- The x1 stage, from the rise of n1b to the fall of x1 at mid-supply, against C (VDD/2) divided by the mean on-current of clkinv_1 at VDD and VDD/2. C is four fingers of 4 um x 5 um at the oxide capacitance that ngspice reports, plus two inverter inputs. It read 3.26 ns against 3.46 ns.
- The gap from the fall of phi1 to the rise of phi2e, against the Liberty delays (tt_025C_1v80) of the eight cells on the longer path, less the two on the shorter, plus the hand delays of the y1 and y2 stages. It read 8.23 ns against 8.42 ns.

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
     - -0.2 / 12.3 / 12.4
   * - ss
     - -2.8 / -31.9 / -29.1
     - 3.9 / 12.4 / 8.5
   * - ff
     - 15.0 / 49.5 / 34.5
     - -1.9 / 14.4 / 16.3
   * - fs
     - 4.1 / -12.7 / -16.7
     - 9.0 / 19.2 / 10.2
   * - sf
     - 14.2 / 26.4 / 12.1
     - -6.7 / 6.4 / 13.0

With the generator's edges, the largest error is 19.2 uV (fs, upper level) and the largest change 16.3 uV (ff), about 0.02 fC at vi1 and 91 dB by the dc_gain row's method. Both are smaller than with the ideal edges, whose worst were 49.5 uV and 34.5 uV at ff. The 8 uV target for the change is still missed at every corner (8.5 uV at ss is the closest). These runs do not separate why the real edges do better. The candidates are the longer leads between phi1s, phi1e and phi1 (2.9 ns or more instead of 2.5 ns), the longer gaps, and the rising edges of each family, which are spread by 0.1 to 0.5 ns.

At ff, reltol 1e-5 (benches/network_clocked_loose.sp) moves the errors by 0.02 and 0.19 uV and the change by 0.20 uV, which is well inside 5 % of the gain row's margin.

CPU time
--------

The generator costs far more CPU than the plan allows. The plan asks that the buffer with the generator take at most 3 times the CPU per clock period of the buffer with ideal edges, and it takes about 10 times. Figures are ngspice's own analysis time per clock period (benches/cpu_per_period.tcl), from `signoff sim signoff/studies.toml` on 2026-12-24 at reltol 1e-6 with the KLU solver, two buffer copies in each deck:

.. list-table::
   :header-rows: 1

   * - Run
     - CPU per period (s)
   * - network_ideal at tt, alone but for three small decks
     - 2.68
   * - network_clocked at tt, the same
     - 27.75
   * - network_ideal, five corners at once
     - 3.38 to 3.84
   * - network_clocked, five corners at once with up to six other runs
     - 30.5 to 35.7
   * - network_clocked_loose (reltol 1e-5) at ff, beside the five corners
     - 16.7

CPU time grows with the load on the machine, so only the first two rows compare like with like, and they give a ratio of 10.4. The cause is the generator itself: alone in its bench, with the seven switch loads and at reltol 1e-4, it takes 11.8 s per period, with about 170 transistors, 47,000 Newton iterations over 15,300 time points in three periods, and two thirds of the time in loading the device models. The 21-cell first form took about 8 s per period in the same bench, so the sharpening stages and the matched buffers cost about half again. reltol 1e-5 halves the time at ff and moves the errors by under 0.2 uV.

For the op-amp's sign-off, one generator and one network at reltol 1e-6 come to about 15 s per period at tt, against the 3.6 s that AMRET architecture, section Budgets, plans for, so the planned 3,560 periods would take about 15 CPU hours. The sign-off table of step 7 must be planned again from these figures.

Budgets
-------

The generator draws 10.3 to 12.9 uA with its switch loads, inside the 20 uA that the current budget gives it. Its 2,167 um2 come on top of 10,376 um2 for the capacitor array, 2,204 um2 for the gain core and about 380 um2 for the seven switches, which is 15,127 um2 of cells before the op-amp's own wiring, against the 17,500 um2 budget and the 20,000 um2 row.
