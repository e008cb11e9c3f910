Output bias slow to come up after enable
========================================

The enable bench at tt (``signoff sim`` with a development configuration of the tree of the time, enable bench,
tt, schematic) steps iref on at 1 ns with vcc and the drive present. With the helper loops compensated by
4.7 pF and 500 ohm on each reference collector (xa, xb), vbo_a rose from 0.40 V to 0.80 V only by 24 ns.
Once the reference collectors were bled to ground with iref off (see Output bias with iref at zero), vbo_a had
not moved at all by 25 ns.

At enable the feed's 165 uA is the only current that charges xa, and xa must rise by two Vbe, about 1.6 V, so
the 4.7 pF alone took 46 ns. Before the bleed the feed's leakage had held xa near 1.15 V with iref off, which
hid half of that. The large capacitance was needed because the 5 pF decap on vbo_a, behind the helper's
50 ohm, put a second pole near 0.6 GHz.

The vbo decaps are removed and each helper loop is compensated by 0.4 pF and 2k. The 100 ohm base ballasts
already set the bases' common-mode impedance near 6 GHz, and the collectors' common mode over differential at
9 GHz stayed at 0.57% at ff_cold (lsig_hi, development configuration, schematic). The loops bench gives at least
67 degrees of phase margin at every corner, with crossover between 1.1 and 3.5 GHz.

Results
-------

From an undriven scratch copy of the enable bench that saves the iref node (tt, iref stepped on at 1 ns,
schematic), times after the step, against the same deck on the former bias (4.7 pF compensation, vbo decaps,
no bleeds, mirror gates at a quarter of the present density):

===========================================  ==========  ==========  ==========
Figure                                       4 ns        9 ns        14 ns
===========================================  ==========  ==========  ==========
iref node (pg), error to final (mV)          261         75          18
iref node, former bias (mV)                  275         143         68
vbo_a (mV), final 804                        0.3         17          800
vbo_a, former bias (mV), final 777           413         422         478
===========================================  ==========  ==========  ==========

vbo_a reaches 0.78 V 12.6 ns after the step (27.6 ns on the former bias), and vco comes down through 1.2 V
2.1 ns later. What remains is the mirror gate line: iref alone discharges about 1.5 pF of gate capacitance from
1.6 V with iref off, and the feeds carry little current until the gate is within about 0.2 V of its final level.
The driven enable bench at tt (development configuration of the tree of the time) shows the same timing for
vbo_a and vco.

The compensation has since been halved to 0.2 pF with 4k, and the mirror gates shortened, for the timing in
Bias at enable.
