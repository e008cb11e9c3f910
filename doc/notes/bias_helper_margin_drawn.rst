Helper loop margin with the drawn bias block
============================================

The helper loops of the output references are compensated by a series R-C from the reference's collector (xa, xb)
to ground. The resistor is 2k, so the series branch holds the loop gain down above the zero and the crossover
stays clear of the helper's and the array's poles.

Failure
-------

On the extracted bias block the segment A helper loop had 43.1 degrees of margin at ff_cold (``signoff sim
signoff/pa.toml loops --corner ff_cold``), against the row's 45 and against 58.6 degrees on the schematic. The drawn
xa carries 47 fF of wiring where the schematic had 5 fF, which adds a pole at the reference's collector.

The loop-gain deck of that run, rerun as plain ngspice with the element values of the extracted netlist changed,
gave at ff_cold (segment A, high range):

==============================  ==========  =================
Compensation                    Margin      Crossover (MHz)
==============================  ==========  =================
0.2 pF and 4k, as drawn         43.3        2163
0.29 pF and 4k                  43.6        2164
0.45 pF and 4k                  43.8        2165
0.2 pF and 5k                   41.9        2175
0.2 pF and 3k                   45.7        2137
0.2 pF and 2k                   50.1        2071
==============================  ==========  =================

Fix
---

Xr_za and Xr_zb are 2k (rppd, l = 7.4 um). After the layout was redrawn with the shorter resistors, DRC and LVS
passed and the loops bench gave at least 49.9 degrees at ff_cold, 60.1 at tt, 61.4 at ss_cold and 70.4 at ss_hot
(``signoff sim signoff/pa.toml loops --corner tt,ss_hot,ss_cold,ff_cold``, extracted bias and output stage).
