Damping resistors at the output cascode bases
=============================================

With 4 ohm (segment A) and 6 ohm (segment B) between vco and each cascode base, the
output stage alone, biased and with its input terminated, showed a negative
conductance at its collectors near 10 GHz: -0.9 mS in differential mode and
-2.3 mS in common mode. Moving the decap from the vco side to the base side made the
common mode worse (-6.5 mS), and 10 ohm made both worse (-3.2 mS and -6.5 mS).

A resistive base impedance lets the cascode device's excess phase appear at its
collector as a negative conductance.

The resistors are now 2 ohm and 3 ohm. The conductance reads -0.33 mS in
differential and -2.1 mS in common mode. With a stiff vco source the common-mode
figure falls to -0.69 mS, so most of the rest comes from the impedance of the vco
net. The balun loads the collectors with about 21 mS differential at 9 GHz and
more than 30 mS common mode near 18 GHz, and a current kick into the collectors
and into vco_a rings down within 1 ns.

The cascode base decaps now share vco and return through one strap, and the resistors are 4 ohm and 6 ohm
(see Cascode base ringing near 33 GHz at ff_cold).
