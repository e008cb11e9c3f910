Cascode references as emitter followers
=======================================

The first cut drove vcd, vco_a and vco_b from class-AB followers, an npn13G2
emitter follower to source and an hv PMOS follower to sink, with the stack tied
to the resistor ratio. At tt the bench read vcd = 1.22 V and vco_a = 1.17 V
against 1.50 V and 1.30 V.

The follower's base has to sit one Vbe above its output, which is 2.3 V for vcd
and 2.1 V for vco at tt. That is above vcc, so the PMOS that feeds the base ran
out of drain voltage and the outputs settled where the base could still go.

Each reference is now a small regulator. An hv NMOS pair compares the output
with the resistor tap and drives a common-source hv PMOS that sources the
cascode base current. A PMOS copy of the pair's feedback side drives an npn13G2
that sinks current once the output rises. A Miller capacitor from the PMOS gate
to the output sets the crossover.
