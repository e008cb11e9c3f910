Cascode base ringing near 33 GHz at ff_cold
===========================================

A stepped-drive run at ff_cold (scratch copy of the output testbench, 9 GHz, drive stepped from 1 mA every
3 ns, schematic) showed the collector swing growing from 2 to 3.5 ns with the drive held constant. The
collectors' common mode carried a 33 GHz component of 0.46 V at 1 mA and 0.76 V at 1.5 mA of drive, and the
peak Vce reached 3.0 V at 10 dBm out. Undriven, the same circuit was quiet.

The four cascode base decaps sit on vco and return together through the dret strap (20 pH in the top level),
so in common mode every cascode base sees the strap's inductance behind 2 ohm (segment A) or 3 ohm (segment B).
An inductive base lets the cascode's excess phase show as negative resistance at the collector, and under
drive, with more transconductance, the array rang.

A 5 or 10 pH strap, or twice the base resistance, each removed the 33 GHz line (1 mA step: 9.4 dBm and a peak
Vce of 2.18 V). The base resistors are now 4 ohm and 6 ohm, which keeps the 20 pH strap safe. A strap of 10 pH
or less adds margin. The drop across the resistors stays under 5 mV at the largest cascode base current.
