Saturation of the tail replica
==============================

The replica that the tail copies first took its collector current from vcc through 2k of rppd. When the tail's
resistors were shortened by 13% to raise the tail, an operating point of the whole amplifier at each corner's
models (plain deck, schematic) gave a tail 25% higher at ss_hot, against 13 to 14% at the other corners.

At ss_hot the replica carries 0.78 mA, so the 2k dropped 1.56 V of the 1.88 V on chip and left the replica at
0.25 V from collector to emitter. A saturated replica needs more base voltage for the same emitter current, and
the loop holds its emitter current, so vtd rose and the tail, which is not saturated, ran high.

The collector resistor is now 1.05k. The replica keeps 0.6 V or more across it at every corner, and the same
operating point gives 6.32 mA at ss_hot instead of 7.10 mA, in line with the other corners.
