Beta share of the tail reference
================================

Qs copies qa and takes its base current from qb's feed, so the Vbe step of the tail reference grows where beta
is low. Its collector first went straight to vcc. An operating point of the whole amplifier at each corner's
models (plain deck, schematic) then showed qb's current rising as qs was made larger (9.3 uA with one emitter,
11.7 uA with eight), the opposite of the intent.

With the collector at vcc and the base near 0.8 V, qs stood at 1.2 V from collector to base and about 2 V from
collector to emitter, above the 1.6 V of the model's open-base limit. Avalanche in the collector junction sent a
reverse base current into qb's node, larger than the forward base current it was meant to draw.

A collector resistor of 1.44k brought the collector to about 0.6 V above the emitter, and the step then grew at
ss_hot as intended. That resistor gave qs a voltage gain of about 50 at qb's node, and the loop-gain run of the
tail reference (``signoff sim`` with the loops bench at tt, schematic) read a phase margin of 27 degrees at 108
MHz, because the Miller capacitance of qs put a second pole close to the crossing. Qs' collector now sits on a
diode (Nx=10) to vcc, which holds it about 0.3 V above its base and takes the gain away. With the 4 pF that vtd
now holds, the margin is 68 to 80 degrees at the four corners in both ranges, with the loop crossing between 80
and 280 MHz.
