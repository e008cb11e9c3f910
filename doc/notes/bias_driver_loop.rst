Ringing of the vbd loop
=======================

With 5 pF at the folded helper's base node, a 20 uA step on vbd recovered with
a 73% overshoot at ff_cold, against 20% at tt. After the compensation was raised
to 10 pF, the vbd bleed lowered to 10k and the helper's emitter resistor raised
to 4k, the overshoot fell below 5% with the driver's transistors as the only
load. With the driver block's own common-mode decap (5.4 pF behind 200 ohm) on
vbd it came back to 50% at tt and 89% at ff_cold.

The loop integrates on the compensation capacitor at the helper base. A decap on
vbd adds a second integrator below the crossover, and at high beta the driver
bases raise the vbd node resistance, which moves that pole further down.

A 2k rppd in series with the compensation capacitor adds a zero near 8 MHz, so
the loop crosses over with the vbd decap acting as the only integrator. The
overshoot is now at most 6% with the driver block at every corner, and below 1%
with 2 pF placed directly on vbd.
