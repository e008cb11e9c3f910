Capacitor across the balun primary
==================================

The first fits of the balun used only the secondary shunt and series capacitors
and the output coil, as the bandpass would be drawn from the seed network. Held to
a 45 to 50 ohm real part from 6 to 12 GHz, a 1:1 transformer reached 63% passive
efficiency at 9 GHz and 55% at 12 GHz, with an inductive residue of 10 to 15 ohm.
A 1:2 transformer could not reach 45 ohm over the band.

The output stage's collector capacitance is only 0.13 pF differential, too little
to form the first shunt resonator of a low-q bandpass with the magnetizing
inductance. The fits raised the primary inductance to 1.04 nH instead, and its
loss grew with it.

A 195 fF MIM capacitor across the primary now completes the first resonator. It
is floating, so it adds nothing to the common-mode capacitance that sets the
second-harmonic resonance at the centre tap. The primary inductance fell to
0.78 nH, and the passive efficiency is 70% at 9 GHz and 64 to 71% across the band.
