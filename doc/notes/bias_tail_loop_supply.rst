Tail reference loop against the supply resonance
================================================

With 2 pF on vtd the tail reference's loop crossed 0 dB near 450 MHz at ff_cold with 57 degrees of margin. Under
the +5 dBm drive at ff_cold with 0.3 nH of feed (``signoff sim signoff/pa.toml lsig_hi --corner ff_cold``,
schematic, with the balun's supply damper in place), the supply current did not settle: its one-cycle mean swung
by 37 mA peak to peak at 0.63 GHz to the end of the run, the tail current by 0.66 mA with it, vtd by 10 mV and
the output power by about 0.5 dB. The run failed its settling test with the output power 0.21 dB apart between
the two windows.

0.63 GHz is the supply's own resonance, the feed against the balun's damper. The tail reference's closed loop
still had gain there, so the supply ripple that reached the replica's collector and the PMOS feeds moved the
tail, and the tail's drive moved the supply current in turn.

Vtd now holds 4 pF. The loop crosses at 80 to 280 MHz with 68 degrees or more, and the same run shows the supply
current's one-cycle mean within 4.5 mA peak to peak after the burst start.
