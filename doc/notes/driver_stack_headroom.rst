Headroom of the driver stack
============================

The tail, the pair and the cascode stand on one another between ground and the
cascode base level, which is at most vcc less the drop of its own feed. Each
device's base sits one Vbe above its emitter, so the stack needs three Vbe plus
the tail resistor's drop and the base swing, less the forward base-collector
voltage that the tail and the pair are allowed. At ss_cold a Vbe is 0.86 to
0.94 V, and with 1.88 V on chip the tail and the pair must each take a forward
base-collector voltage of about 0.55 V at the crest of the drive.

The saturation edge is therefore taken from the kit's model rather than from a
fixed figure. A DC sweep of an Nx=10 npn13G2 at a fixed Vbe (1, 3 and 10 mA,
plain deck at each corner, schematic) gives the forward base-collector voltage
at which the collector current falls 1% below its forward-active line:

========  ======  ==========================
Corner    Temp    Forward Vbc at 1% loss (V)
========  ======  ==========================
tt        27 C    0.65 to 0.68
ss_cold   -40 C   0.75 to 0.77
ss_hot    85 C    0.58 to 0.60
ff_cold   -40 C   0.74 to 0.77
========  ======  ==========================

The driver bench takes this edge as 0.67 V less 1.35 mV/K above 27 C, and
prints as the stack headroom the least margin to it of the tail, both pair
devices and both cascodes over the whole driven run, burst start included.
The design keeps it at 0.1 V or more at every corner.
