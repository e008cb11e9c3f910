Ringing of the output helpers behind the coupling caps
======================================================

Once the output stand-in carried the coupling capacitors of the output stage
(8 pF and 5.4 pF from each base group to the driving network), a 20 uA step on
vbo_a recovered with a 13 to 23% overshoot, against at most 4% without them.

Behind the 83 ohm ballast those capacitors load the helper's emitter, which adds
a pole near 30 MHz to a loop that crosses over close to it with 5 pF at the
reference collector.

A 400 ohm rppd in series with each helper's compensation capacitor adds a zero
below the crossover. The overshoot is now under 1% at every corner, with and
without the coupling capacitors.
