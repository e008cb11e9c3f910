Slow turn-on of segment B at ss_cold
====================================

From a supply ramp at ss_cold, segment B carried 3.2 mA a side at 400 ns
instead of 5.4 mA, and still crept up at 850 ns. The other corners and the
runs from the operating point were correct.

Segment B's feed PMOS took its gate from the mirror line through a PMOS pass
switch. At ss_cold the line sits about 0.95 V below vcc, so the pass switch had
a gate drive of about one threshold and charged the 316 um feed gate in
subthreshold.

The feed now has its own PMOS diode at the mirror's current density, fed by
10 uA from the NMOS bias mirror through an hv NMOS switch whose gate is hi. In
the low range that switch opens and an hv PMOS pulls the feed gate to vcc. Both
switches see the full supply as gate drive.
