Second-harmonic termination of the balun
========================================

The second harmonic of the two halves is common mode at the collectors. It returns through the primary halves
to the centre tap, so each collector sees the common-mode path of its half winding in series with twice the
tap's impedance. With a loss model whose Q holds to 27 GHz, a half winding alone has about 4.9 ohm and as much
internal reactance at 24 GHz, so no tap decap can bring that path under 5 ohm across 12 to 24 GHz. The
termination therefore uses two series resonances on two paths:

- the tap decaps (5 pF in six pieces, each on its own strap) with the windings' common-mode inductance, near
  13 GHz. The primary halves are interleaved, so ``kpp`` is 0.72 and the coupled part of that inductance is
  small beside the windings' internal inductance.
- the 195 fF that the match needs across the primary, drawn as two 390 fF caps whose midpoint returns to
  ground through an 80 pH coil. Each collector sees 390 fF and twice the coil in common mode, a series
  resonance near 20 GHz, while the differential load sees the same 195 fF as before.

A 0.45 nH coil feeds the tap from vcc. Above a few GHz it hides the supply feed, so the termination is the same
for any feed from 0 to 0.5 nH, and it keeps the collectors' common-mode current near 6 GHz out of vcc (see the
note on the supply loop). A 5 ohm rppd in series with 50 pF damps the tap decaps against the coil and the feed.
The coil drops 30 mV at the collectors' mean current under drive.

Results
-------

Common-mode impedance per collector, worst from 12 to 24 GHz, with the output stage at its operating point
(``benches/output.sp``, schematic). The differential load and passive efficiency come from a .ac run of the
balun alone, driven by a differential current with 0.27 pF a side for the collectors (scratch deck, typical
resistors and capacitors, schematic).

========================================  ======  =======  =======  =======
Figure                                    tt      ss_hot   ss_cold  ff_cold
========================================  ======  =======  =======  =======
Worst common mode, 0 nH feed (ohm)        5.43    5.70     5.96     5.74
Worst common mode, 0.1 nH feed (ohm)      5.48    5.71     5.97     5.82
Worst common mode, 0.3 nH feed (ohm)      5.46    5.70     5.97     5.80
Worst common mode, 0.5 nH feed (ohm)      5.45    5.70     5.97     5.79
Tap resonance with 0.5 nH feed (GHz)      1.25    1.27     1.33     1.19
Its Q                                     0.39    0.43     0.42     0.36
========================================  ======  =======  =======  =======

Seen from vcc the on-chip decoupling shows no resonance with a 0.5 nH feed: the impedance never turns from
inductive to capacitive below 20 GHz.

The differential match is unchanged by the termination (same scratch deck):

====================================  =======  =======  =======
Figure                                typical  slow     fast
====================================  =======  =======  =======
Differential load at 6 GHz (ohm)      47+14j   42+13j   54+18j
Differential load at 9 GHz (ohm)      47-4j    47-5j    47-4j
Differential load at 12 GHz (ohm)     38-19j   36-20j   40-19j
Passive efficiency at 9 GHz (%)       70.2     69.9     70.6
Passive efficiency at 6 / 12 GHz (%)  74 / 64  74 / 63  74 / 64
====================================  =======  =======  =======

Slow and fast are the worst-case and best-case resistor and capacitor models.
