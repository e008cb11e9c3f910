Second-harmonic termination of the balun
========================================

The second harmonic of the two halves is common mode at the collectors. It returns through the primary halves
to the centre tap, so each collector sees the common-mode path of its half winding in series with twice the
tap's impedance. With a loss model whose Q holds to 27 GHz, a half winding alone has a few ohm of loss and as
much internal reactance at 24 GHz, so no tap decap can bring that path under 5 ohm across 12 to 24 GHz. The
termination therefore uses two series resonances on two paths:

- the tap decaps (5.6 pF in six pieces, each on its own strap) with the windings' common-mode inductance, near
  13 GHz. The primary halves are interleaved, so ``kpp`` is 0.72 and the coupled part of that inductance is
  small beside the windings' internal inductance.
- the 270 fF that the match needs across the primary, drawn as two 540 fF caps whose midpoint returns to
  ground through a 58 pH coil. Each collector sees 540 fF and twice the coil in common mode, a series
  resonance near 20 GHz, while the differential load sees only the 270 fF.

The trap's characteristic impedance falls with the capacitance across the primary, and so does the peak
between the two resonances. The transformer is therefore fitted with as much of that capacitance as the
match allows (see Common-mode impedance at the capacitor corners).

A 0.45 nH coil feeds the tap from vcc. Above a few GHz it hides the supply feed, so the termination is the same
for any feed from 0 to 0.5 nH, and it keeps the collectors' common-mode current near 6 GHz out of vcc (see the
note on the supply loop). A 5 ohm rppd in series with 50 pF damps the tap decaps against the coil and the feed.
The coil drops 30 mV at the collectors' mean current under drive. The vcc entry carries its own decap and damper
(see Supply resonance with the inter-stage tap).

Results
-------

Common-mode impedance per collector, worst from 12 to 24 GHz over feeds of 0, 0.1, 0.3 and 0.5 nH, from
``signoff sim signoff/pa.toml zcm`` at each corner, schematic:

=========  ===========  ===========
Corner     col_p (ohm)  col_n (ohm)
=========  ===========  ===========
tt         4.33         3.90
ss_hot     4.25         4.06
ss_cold    4.37         4.19
ff_cold    4.57         4.07
=========  ===========  ===========

The collectors differ because the interwinding capacitance couples col_p to the secondary's hot end and col_n
to its grounded end.

The differential load and passive efficiency come from a .ac run of the balun alone, driven by a differential
current with 0.27 pF a side for the collectors and a 0.3 nH feed (scratch deck, schematic). Typical, slow and
fast are the typical, worst-case and best-case resistor and capacitor models.

====================================  ==========  ==========  ==========
Figure                                typical     slow        fast
====================================  ==========  ==========  ==========
Differential load at 6 GHz (ohm)      45+21j      41+17j      48+29j
Differential load at 9 GHz (ohm)      45-2j       45-2j       45-3j
Differential load at 12 GHz (ohm)     39-21j      37-23j      40-19j
Passive efficiency at 9 GHz (%)       71.7        71.0        72.5
Passive efficiency at 6 / 12 GHz (%)  75 / 67     75 / 67     75 / 67
====================================  ==========  ==========  ==========
