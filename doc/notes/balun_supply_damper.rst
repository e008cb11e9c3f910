Supply resonance with the inter-stage tap
=========================================

The impedance into vcc, seen on the macro side of a 0.5 nH feed, peaked at 7.19 GHz with a Q of 3.3 and
11.7 ohm at tt (``signoff sim signoff/pa.toml zcm --corner tt``, schematic, before the supply damper). The
specification's rows allow a lowest resonance of at most 6 GHz with a Q of at most 2. With the PMOS mirrors
at four times their former density the same bench stopped with no half-power point above a 7.27 GHz peak,
because the impedance above the peak levelled off near 8.7 ohm instead of falling.

The peak is the inter-stage tap decap (3.8 pF behind its 10 ohm feed) against the supply feed in parallel
with the balun's 0.45 nH tap coil. Nothing else on vcc was capacitive at that frequency, so the 10 ohm feed
resistor set the impedance above the peak.

The balun now holds its own decoupling at the vcc entry: 10 pF of cap_rfcmim straight to ground, and 2 ohm of
rppd in series with 40 pF in parallel with it. The lowest resonance is then the feed against the damper near
0.7 GHz, and vcc stays below about 3 ohm up to 30 GHz. The fix does not depend on the inter-stage tap: with the
inter-stage network's former tap (3.8 pF behind 10 ohm) in a scratch copy, the Q stays at or below 1.35 for
every feed from 0.05 to 0.5 nH at tt and ff_cold.

Results
-------

From ``signoff sim signoff/pa.toml zcm`` at each corner (0.5 nH feed), schematic:

=========  ================  =====  ===========
Corner     Resonance (GHz)   Q      Peak (ohm)
=========  ================  =====  ===========
tt         0.65              0.72   2.8
ss_hot     0.65              0.65   2.7
ss_cold    0.65              0.60   2.6
ff_cold    0.66              0.96   3.1
=========  ================  =====  ===========

Smaller feeds move the resonance up, with a lower impedance. From a scratch copy of the zcm bench swept over
the feed, schematic:

=========  ===================  ===================  ===================  ===================
Feed (nH)  tt (GHz, Q, ohm)     ff_cold              tt, former tap       ff_cold, former tap
=========  ===================  ===================  ===================  ===================
0.05       7.9, 1.21, 1.6       8.6, 1.17, 1.6       6.9, 1.31, 1.7       7.4, 1.35, 1.7
0.1        6.3, 0.76, 1.6       3.4, 0.35, 1.5       3.3, 0.39, 1.5       2.9, 0.32, 1.6
0.2        2.1, 0.25, 1.7       2.0, 0.23, 1.8       1.9, 0.26, 1.9       2.0, 0.26, 2.0
0.3        0.98, 0.13, 1.9      0.92, 0.13, 2.0      1.2, 0.30, 2.1       1.5, 0.52, 2.2
0.5        0.65, 0.72, 2.8      0.66, 0.96, 3.1      0.69, 0.60, 3.0      0.70, 0.69, 3.2
=========  ===================  ===================  ===================  ===================

The former tap columns use the inter-stage network's 3.8 pF tap decap behind 10 ohm in place of the present one.
