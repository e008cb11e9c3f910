Accuracy of the tail reference's Vbe step
=========================================

The first version of the PTAT tail reference ran qa as a single emitter (Nx=1) from a 100 uA feed. An operating
point of the whole amplifier at each corner's models (plain deck, schematic) showed two errors in the Vbe step
that the loop holds across the replica's emitter resistor.

The tail's and the replica's base currents come out of qa's feed at vtd. At ss_hot, where beta is about 320,
they took 21 uA of the 95 uA feed, so qa ran at 74 uA and the step fell. With a 300 uA feed qa still ran 12%
below its feed at ss_hot, and the step was 10 mV above Vt ln(Ia/Ib) at ss_hot and 8.5 mV above it at tt. That
excess came from the drop across qa's emitter and base resistance at 280 uA in one emitter. It does not scale
with temperature, so the step from ss_cold to ss_hot rose by a factor of 1.42 instead of 1.54.

Qa now has four emitters (Nx=4) on the 300 uA feed, and qb runs at 9.4 uA so that the density ratio stays 8. The
excess fell to 2.6 to 4 mV, and the step at the replica's emitter rose by a factor of 1.55 from ss_cold to
ss_hot, against 1.54 for the absolute temperature.
