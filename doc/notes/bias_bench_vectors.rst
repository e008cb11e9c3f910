Measure names that hide node voltages
=====================================

The first bias bench printed 0 for every figure taken after the first group of
measures, with the message that the window lay outside the run.

A measure named vco_a creates a vector of that name, and ngspice then reads
v(vco_a) as that scalar. Every later measure on the node failed.

Measures in the bench now carry suffixes (vcoa_q, vcd_s) that are no node
names. Runs in the control loop are numbered, because a bare word on either
side of eq is read as a vector.
