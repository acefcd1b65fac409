Transmission gate nfet to pfet ratio
====================================

S1, S2 and S3 leave charge on a and c when they open. Because a and c float together through phi2, half of the change of that charge between two input levels reaches vi1, where the gain bench reads it as a gain error. The two-level injection run must keep the change that reaches vi1 under 0.01 fC, which is 0.02 fC on the capacitor that stands for C1 or C2. The gate as drawn (nfet 0.84 um, pfet 1.68 um, half-size dummies on both sides) misses this at tt, so this study holds the nfet at 0.84 um / 0.15 um and sweeps the pfet width. It runs outside sign-off, on the schematic gate without layout parasitics.

Testbench
---------

benches/tgate_ratio.sp contains its own gate subcircuit with the topology of amret_tgate_s and parameterised widths. Every dummy is half as wide as the main device it serves, so the narrowest pfet is 0.84 um, which puts its dummies at the 0.42 um diffusion width rule. Side B of each gate is an ideal source at 0.6 V or 1.2 V. Side A is a 2.5 pF capacitor whose other plate is either held at 0.9 V (S6 opens after S1 and S2) or floats on 50 fF (S6 opens first). The gate opens at 1 ns with 100 ps clock edges, and the charge left on the capacitor is read after 76 ns. The stimulus, options and readout are those of the two-level injection bench, and at a pfet width of 1.68 um this deck reproduces that bench's ideal-drive figures at tt within 0.00001 fC (the bench as run by ``tclsh tests/run.tcl inject.test`` on 2026-12-23).

The deck runs at tt on its own. To run every corner, give the driver a run folder:

.. code-block:: sh

   benches/tgate_ratio.sh build/ratio

The driver writes a copy of the deck for each corner with its model section, supply and temperature, runs ngspice on one thread, checks that every figure was printed, and writes the table below to tgate_ratio.txt in the run folder.

======  ======  ===========
Corner  Supply  Temperature
======  ======  ===========
tt      1.8 V   27 C
ss      1.62 V  125 C
ff      1.98 V  -40 C
fs      1.8 V   27 C
sf      1.8 V   27 C
======  ======  ===========

Results
-------

The figures were made on 2026-12-23 with ``benches/tgate_ratio.sh`` and a run folder outside the repository (ngspice-45). Each corner took 6 to 7 s of CPU, and the whole sweep 33 s of wall time.

The table gives the change that reaches vi1 (half the change on the capacitor, in fC) for the worse of the held and floating plates. A corner is met when it is under 0.01 fC.

=======  ======  ======  ======  ======  ======  ===========  ======
wp (um)  tt      ss      ff      fs      sf      corners met  worst
=======  ======  ======  ======  ======  ======  ===========  ======
0.84     0.0024  0.0144  0.0235  0.0028  0.0026            3  0.0235
0.94     0.0061  0.0122  0.0295  0.0024  0.0055            3  0.0295
1.05     0.0092  0.0108  0.0329  0.0052  0.0087            3  0.0329
1.26     0.0127  0.0069  0.0321  0.0089  0.0124            2  0.0321
1.68     0.0157  0.0054  0.0274  0.0133  0.0149            1  0.0274
2.10     0.0164  0.0127  0.0242  0.0156  0.0150            0  0.0242
2.52     0.0181  0.0160  0.0255  0.0182  0.0163            0  0.0255
3.36     0.0207  0.0240  0.0262  0.0230  0.0178            0  0.0262
=======  ======  ======  ======  ======  ======  ===========  ======

No pfet width meets the target at all five corners. The ff corner misses at every width, by 0.0135 fC (0.84 um) to 0.0229 fC (1.05 um). The most corners (tt, fs and sf) are met by pfet widths from 0.84 um to 1.05 um, and a pfet of 0.84 um, a ratio of 1, has the smallest worst case, 0.0235 fC at ff with the floating plate. That is 0.0135 fC over the target, and the same width misses ss by 0.0044 fC. The present gate of 1.68 um meets ss only.

Note that the held-plate change at ss falls from +0.029 fC at 0.84 um through zero near 1.68 um, while at ff both changes stay negative at every width. So the pfet width alone cannot balance the slow and fast corners, and a further handle is needed to close the target.

Charge at each level
--------------------

The tables give the charge left on the 2.5 pF capacitor at each level and its change from 0.6 V to 1.2 V, in fC.

tt, 1.8 V, 27 C
~~~~~~~~~~~~~~~

=======  ==========  ==========  ===========  ==============  ==============  ===============
wp (um)  held 0.6 V  held 1.2 V  held change  floating 0.6 V  floating 1.2 V  floating change
=======  ==========  ==========  ===========  ==============  ==============  ===============
0.84        -0.0103     -0.0100       0.0003         -0.0060         -0.0108          -0.0048
0.94        -0.0121     -0.0194      -0.0072         -0.0078         -0.0201          -0.0123
1.05        -0.0133     -0.0266      -0.0133         -0.0090         -0.0273          -0.0183
1.26        -0.0142     -0.0345      -0.0202         -0.0100         -0.0353          -0.0254
1.68        -0.0139     -0.0393      -0.0254         -0.0098         -0.0412          -0.0314
2.10        -0.0128     -0.0383      -0.0255         -0.0089         -0.0418          -0.0329
2.52        -0.0131     -0.0403      -0.0272         -0.0093         -0.0456          -0.0362
3.36        -0.0135     -0.0413      -0.0278         -0.0101         -0.0514          -0.0413
=======  ==========  ==========  ===========  ==============  ==============  ===============

ss, 1.62 V, 125 C
~~~~~~~~~~~~~~~~~

=======  ==========  ==========  ===========  ==============  ==============  ===============
wp (um)  held 0.6 V  held 1.2 V  held change  floating 0.6 V  floating 1.2 V  floating change
=======  ==========  ==========  ===========  ==============  ==============  ===============
0.84        -0.0179      0.0109       0.0288         -0.0168          0.0077           0.0245
0.94        -0.0222      0.0022       0.0245         -0.0211         -0.0014           0.0197
1.05        -0.0257     -0.0042       0.0216         -0.0244         -0.0084           0.0161
1.26        -0.0305     -0.0167       0.0139         -0.0290         -0.0221           0.0070
1.68        -0.0369     -0.0375      -0.0005         -0.0351         -0.0459          -0.0108
2.10        -0.0390     -0.0498      -0.0108         -0.0370         -0.0624          -0.0254
2.52        -0.0393     -0.0509      -0.0116         -0.0372         -0.0692          -0.0320
3.36        -0.0401     -0.0536      -0.0135         -0.0378         -0.0857          -0.0479
=======  ==========  ==========  ===========  ==============  ==============  ===============

ff, 1.98 V, -40 C
~~~~~~~~~~~~~~~~~

=======  ==========  ==========  ===========  ==============  ==============  ===============
wp (um)  held 0.6 V  held 1.2 V  held change  floating 0.6 V  floating 1.2 V  floating change
=======  ==========  ==========  ===========  ==============  ==============  ===============
0.84        -0.0061     -0.0360      -0.0299          0.0119         -0.0352          -0.0471
0.94        -0.0068     -0.0491      -0.0423          0.0111         -0.0479          -0.0590
1.05        -0.0069     -0.0564      -0.0495          0.0109         -0.0548          -0.0658
1.26        -0.0064     -0.0544      -0.0480          0.0113         -0.0529          -0.0642
1.68        -0.0049     -0.0432      -0.0383          0.0123         -0.0425          -0.0548
2.10        -0.0043     -0.0357      -0.0314          0.0126         -0.0358          -0.0484
2.52        -0.0044     -0.0384      -0.0340          0.0121         -0.0389          -0.0510
3.36        -0.0047     -0.0394      -0.0347          0.0112         -0.0413          -0.0525
=======  ==========  ==========  ===========  ==============  ==============  ===============

fs, 1.8 V, 27 C
~~~~~~~~~~~~~~~

=======  ==========  ==========  ===========  ==============  ==============  ===============
wp (um)  held 0.6 V  held 1.2 V  held change  floating 0.6 V  floating 1.2 V  floating change
=======  ==========  ==========  ===========  ==============  ==============  ===============
0.84        -0.0397     -0.0341       0.0056         -0.0366         -0.0355           0.0012
0.94        -0.0430     -0.0432      -0.0002         -0.0398         -0.0446          -0.0048
1.05        -0.0446     -0.0501      -0.0055         -0.0413         -0.0517          -0.0104
1.26        -0.0453     -0.0575      -0.0122         -0.0420         -0.0598          -0.0178
1.68        -0.0430     -0.0618      -0.0188         -0.0398         -0.0663          -0.0266
2.10        -0.0399     -0.0604      -0.0205         -0.0369         -0.0681          -0.0312
2.52        -0.0398     -0.0621      -0.0222         -0.0368         -0.0733          -0.0364
3.36        -0.0397     -0.0625      -0.0229         -0.0368         -0.0829          -0.0461
=======  ==========  ==========  ===========  ==============  ==============  ===============

sf, 1.8 V, 27 C
~~~~~~~~~~~~~~~

=======  ==========  ==========  ===========  ==============  ==============  ===============
wp (um)  held 0.6 V  held 1.2 V  held change  floating 0.6 V  floating 1.2 V  floating change
=======  ==========  ==========  ===========  ==============  ==============  ===============
0.84         0.0104      0.0157       0.0052          0.0173          0.0148          -0.0026
0.94         0.0097      0.0063      -0.0033          0.0166          0.0056          -0.0109
1.05         0.0091     -0.0009      -0.0101          0.0160         -0.0015          -0.0175
1.26         0.0086     -0.0089      -0.0175          0.0153         -0.0094          -0.0247
1.68         0.0085     -0.0141      -0.0226          0.0149         -0.0150          -0.0299
2.10         0.0088     -0.0135      -0.0223          0.0149         -0.0151          -0.0301
2.52         0.0085     -0.0158      -0.0244          0.0144         -0.0182          -0.0327
3.36         0.0081     -0.0176      -0.0256          0.0135         -0.0221          -0.0356
=======  ==========  ==========  ===========  ==============  ==============  ===============

Accuracy and limits
-------------------

The sweep was repeated once outside the driver on 2026-12-23 from copies of the corner decks, at tt and ss with reltol 1e-6, chgtol 1e-19 and a 10 ps time step, and at ff once with reltol 1e-6 and once with the 10 ps step. The two together stop at ff with a time step too small. No change moved by more than 0.0003 fC, so the verdict above does not depend on the tolerances.

The study covers the ideal drive only. It does not cover the drive from the op-amp output through 3 kOhm with 5 pF, the mismatch models, other nfet widths, the extracted layout, or the on-resistance and settling of the narrower pfets.
