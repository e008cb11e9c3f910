Width of the driver emitter resistor
====================================

The first 15 ohm emitter resistor was 14 um wide and 0.54 um long. At the +5 dBm
drive it carries a mean current of 10.5 mA at tt and 11.1 mA at ff_cold, about
0.8 mA per um of width, while the kit rates rppd at 0.3 mA per um.

The resistor is now 40 um wide and 2.04 um long, still 15 ohm, which keeps the
mean current at the drive under 0.28 mA per um at every corner that was run.

The emitter-coupled driver has no emitter resistors. Its tail resistor is
10.9 ohm of rppd, 60 um wide, and carries the tail current of 4.3 to 5.4 mA,
under 0.1 mA per um.
