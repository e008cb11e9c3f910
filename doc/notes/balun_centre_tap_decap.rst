Centre tap decap of the output balun
====================================

The first balun had two 5.4 pF decaps at the centre tap and a 4 ohm, 29 pF damper.
Driven at 9 GHz, each collector carried a second harmonic of 0.89 V beside a
fundamental of 1.11 V. The collectors sat at 0.3 V for a third of every cycle, and
the stage gave 15.7 dBm for 152 mW of supply power.

The second harmonic of the two halves is common mode and returns through the tap.
With a large decap it sees only the windings' common-mode inductance, which
resonates with the collector capacitance near 20 GHz. The impedance per collector
read 72 ohm at 18 GHz.

The tap decap is now 1.1 pF, chosen to series-resonate with the windings'
common-mode inductance near 18 GHz, and a 17 ohm rppd in series with 10.8 pF damps
its resonance with the supply feed. The impedance per collector is 9 ohm at 18 GHz
and 9 to 23 ohm from 12 to 21 GHz, so the second harmonic of the upper band
edge is still poorly terminated. With the same drive the second harmonic fell to
0.22 V, the stage gave 17.0 dBm for 150 mW, and the peak Vce fell from 3.08 V to
2.55 V.

The tap has since been rebuilt around two series resonances behind a feed coil (see Second-harmonic
termination of the balun).
