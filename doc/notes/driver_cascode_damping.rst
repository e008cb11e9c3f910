Damping resistor at the driver cascode bases
============================================

With 20 ohm in series with each cascode base, the conductance looking into the
driver collectors turned negative above 12.5 GHz in common mode (-0.85 mS at
30 GHz) and above 17 GHz in differential mode (-0.28 mS at 30 GHz).

A resistive base impedance lets the cascode device's excess phase appear at its
collector as a negative conductance, and the inductive return of the base decap
adds to it in common mode. A larger resistor makes this worse.

The resistor is now 10 ohm. The common-mode conductance crosses zero at 19 GHz and
reads -0.46 mS at 30 GHz, the differential one -0.09 mS. With the inter-stage
network and the output stage stand-in connected, the real part of the impedance
at the driver collectors, at the output stage bases and at vcd stays positive
from 0.1 to 40 GHz in both modes. A reverse base current of 1 mA drops 10 mV.
