Output bias with iref at zero
=============================

With iref held at zero, the bias bench read 3.6 mA from vcc at tt (``signoff sim signoff/pa.toml bias --corner
tt``, schematic), although the PA must be off without its reference current. An operating point of the same
bench with iref at zero (scratch copy, tt) showed where it went:

- about 3 mA in the cascode reference, whose Vbe multiplier hung on vcc through 270 ohm and conducted
  whatever the bias;
- about 0.5 mA in the two helpers' 1.6k bleeds. The outside sink's 1 Meg pulls the iref node to 1.6 V against
  the 250k pull-up, so each feed leaks a few pA. The helper loop then settles where the reference HBT sinks that
  leakage, near 0.4 V on vbo_a and vbo_b, and the bleeds carry 0.25 mA each.

The multiplier's shunt and its divider now return to ground through a saturated HBT (Nx=10, m=5) whose base
sits on vbo_a through 500 ohm. With the bias off, nothing sinks current from vco, so vco rests at vcc and the feed
resistor carries nothing. A high cascode base is the safe state while the bases come up, because the common-emitter collectors
then sit high and the cascodes see less voltage. When the bias is up, the switch drops 30 to 45 mV at 2 to 4 mA,
and the multiplier's ratio was set with that drop in place. A 1 Meg rhigh from each
reference collector (xa, xb) to ground takes the feed's leakage, so the helpers stay off. At nominal it takes
about 1.6 uA of the 165 uA feed.

Results
-------

From ``signoff sim signoff/pa.toml bias`` at each corner, schematic:

=========  ===================  ========  =============
Corner     Supply, iref 0 (mA)  vco (V)   Feed room (V)
=========  ===================  ========  =============
tt         0.082                1.184     0.435
ss_hot     0.056                1.129     0.438
ss_cold    0.003                1.249     0.195
ff_cold    1.59                 1.252     0.412
=========  ===================  ========  =============

vco stays within 7 mV of its former level (1.181 V at tt and 1.256 V at ss_cold, same bench before the change).
With iref at zero vbo_a and vbo_b stay below 1 uV and vco sits at vcc at every corner. The 1.59 mA at ff_cold
flows in the driver's tail, whose reference stands at 0.82 V with iref at zero (operating point of the same
bench at ff_cold, scratch copy). The output bias loops keep at least 67 degrees of phase margin (loops bench,
every corner, schematic).
