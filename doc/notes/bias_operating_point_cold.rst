Operating point with the driver block at ss_cold
================================================

The bias block converged on its own bench at every corner, but with the driver
block's netlist in place of the stand-in the operating point failed at ss_cold
(gmin and source stepping, then the transient operating point). Taking only the
driver's wire-load capacitors out made it converge, so the Newton path was on
an edge rather than the circuit having no solution.

Every self-heating npn13G2 reports a NaN from the temperature limiting function
on the first iteration, and at -40 C the recovery from that start is fragile.

The subcircuit now carries a .nodeset on its main nets (the mirror gate line,
the reference collectors, vbd, vbo_a, vbo_b and the three cascode levels).
Bias, driver and output blocks together then reach the operating point at all
four corners, at ss_cold through the transient operating point.
