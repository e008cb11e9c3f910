Operating point lost with an unbounded sink
===========================================

With the regulators in place the operating point failed at tt. ngspice
reported that the temperature limiting function received NaN, gmin and source
stepping both failed, and every node came back as NaN. With a narrow source
PMOS it converged.

The wide source PMOS and the npn13G2 sink share the output node. Newton
iterates pass through states where both conduct hard, the sink dissipates
watts and its self-heating node diverges.

A 200 ohm rppd in the sink's emitter bounds its current to a few mA. The sink
still reaches 1 mA, and the operating point now converges at every corner
without stepping.
