Supply current with the reference sink off
==========================================

With iref at zero the first cut drew 0.75 mA from vcc at tt.

The outside sink has 1 Meg across it, which pulls about 1.3 uA through the
reference PMOS diode. The mirror copies that into every branch, about 1.3% of
the normal bias.

A 250k rhigh from vcc to iref takes that leakage and holds the diode below
threshold. At nominal it takes about 3.5 uA of iref, which the mirror ratios
absorb. The regulators also get a 1 Meg pull-up on their source gates, so that
their outputs stay at ground without bias. The supply current with iref off is
now 0.07 to 0.2 mA, about half of it in the three level dividers.
