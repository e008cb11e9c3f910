Damping resistor at the driver cascode bases
============================================

Each driver cascode takes its base from vcd through 20 ohm of rppd, and vcd is held by a 1.4 pF cap_rfcmim with
an estimated 40 pH of ground return. The resistor is the least that keeps the cascodes from ringing against that
return, and a reverse base current of 1 mA drops 20 mV across it.

A resistive base impedance lets the cascode's excess phase appear at its collector as a negative conductance,
and the inductive return adds to it in common mode, so the resistor is kept small. With 20 ohm and the first
cut's ten-emitter cascodes, the conductance into the driver collectors turned negative above 12.5 GHz in common
mode (-0.85 mS at 30 GHz) and above 17 GHz in differential mode, and the first cut used 10 ohm.

With 10 ohm the kick bench at ff_cold (``signoff sim signoff/pa.toml kick_hi --corner ff_cold``, schematic)
never rang down: after the first kick vcd held a ring of 160 mV peak to peak with a period of 12 ps, and the
decay read +7.9 dB (+16.6 dB in the low range). A scratch copy of the first cut, with ten-emitter cascodes and
10 ohm, rang in the same way with 325 mV. Both cascodes move together against the decap's return, so the mode is
common to both halves, and no small-signal row up to 30 GHz sees it.

With 20 ohm the same bench decays by 46 to 50 dB in both ranges at every corner, and the stability rows of the
whole amplifier hold mu_dd and mu_cm at 1.058 from 0.1 to 30 GHz at every corner in both ranges (``signoff sim
signoff/pa.toml sp_hi`` and ``sp_lo``, schematic).
