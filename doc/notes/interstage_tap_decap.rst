Decap at the inter-stage tap
============================

The inter-stage centre tap feeds the driver collectors from vcc through 10 ohm and holds their common mode with
its own decap. Seen from vcc, that branch is a series resistor and capacitor to ground beside the supply feed.
With 3.8 pF it was the capacitance that resonated with the feed (0.5 nH) in parallel with the balun's tap coil:
the impedance into vcc peaked at 7.19 GHz with a Q of 3.3 at tt (``signoff sim signoff/pa.toml zcm --corner
tt``, schematic, before the balun's supply damper), against the specification's rows of at most 6 GHz and a Q of
at most 2.

In a scratch copy of the zcm bench with the balun as it was then (tt, schematic), the peak read 11.1 ohm at 7.36
GHz with 3.8 pF, 6.9 ohm at 6.86 GHz with 11.4 pF, and with 14.7 pF the impedance rose without a peak at tt and
ss_hot, up to a 5.9 ohm shoulder at 6.55 GHz at ff_cold. Above a few pF the 10 ohm feed, not the decap, sets the
branch's impedance at the resonance, so a larger decap turns the branch into a damper instead of a tank.

The tap decap is now two cap_rfcmim of 7.4 pF (70 um square) on one 30 pH return. With the balun's supply damper
in place the zcm bench reads its lowest resonance at 0.65 to 0.66 GHz with a Q of 0.59 to 0.95 and a peak of 2.6
to 3.1 ohm at the four corners (``signoff sim signoff/pa.toml zcm``, schematic).
