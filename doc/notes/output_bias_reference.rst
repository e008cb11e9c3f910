Output stage bias and cascode reference
=======================================

Each output segment's bases sit on a beta-helper mirror in ``pa_bias_output``. A PMOS feed from the iref
mirror gate (320 um at l = 1 um, 165 uA) drives an Nx=1 reference HBT at the array's density of about
0.15 mA an emitter. The reference's base returns to vbo through 6k, the base ballast times the emitters it
stands for, and an Nx=10, m=2 helper drives vbo with 0.5 mA standing in a 1.6k bleed. The feed is 10% over the
1:120 (segment A) and 1:80 (segment B) ratio because the reference self-heats by about 2.5 K. The helper runs at
25 uA an emitter, so the reference stack stays near 1.7 V at ss_cold and the feed keeps 0.19 V.

Each base returns to vbo through 100 ohm (segment A) or 150 ohm (segment B) of rppd, 600 ohm per Nx=10 device,
the same material as the inter-stage loading. With the helper's 52 ohm the bias time constant against the
coupling caps is 0.6 ns (4 pF) and 0.55 ns (2.7 pF). A 5 pF decap on each vbo holds the bases' common mode near
6 GHz. The common-emitter devices sit at 0.37 V, so at idle each dissipates 0.55 mW and self-heating moves its
current by a few percent; no emitter ballast is used.

vco comes from a Vbe multiplier (3.3k over 8k on an Nx=10 shunt) fed from vcc through 270 ohm. It sits at
1.4 Vbe, so the common-emitter collectors stay near 0.37 V over temperature. A follower cannot serve here,
because its base would sit one Vbe above vco, at 2.0 to 2.2 V, above the 1.9 V supply. The shunt sinks whatever
the cascodes return and sources up to its standing current, which is ten times the cascode base current under
drive.

In the low range ``hib`` rises through one PMOS and a 250k rhigh, and an NMOS pulls segment B's helper base to
ground. The reference and the helper then carry nothing, the feed's 165 uA goes into the pull-down, and vbo_b
rests at 0 V on its bleed. The section has four hv MOS.

Operating point
---------------

From ``benches/output.sp`` (operating point and the 9 GHz run at the bench's drive) and an operating-point copy
of it, schematic.

=======================================  ======  ======  =======  =======
Figure                                   tt      ss_hot  ss_cold  ff_cold
=======================================  ======  ======  =======  =======
Idle current per Nx=10 device (mA)       1.48    1.44    1.36     1.49
Feed drain-source voltage (V)            0.43    0.44    0.19     0.41
vbo (V)                                  0.804   0.759   0.870    0.858
vco (V)                                  1.180   1.128   1.256    1.248
vco shunt current, idle (mA)             2.91    2.41    2.06     3.41
vco shunt current, driven (mA)           2.78    2.23    1.98     3.26
Cascode base current, driven (mA)        0.089   0.247   0.077    0.053
vco at the end of the run (mV)           -4.0    -7.2    -1.9     -12.0
Worst 5-cycle mean of vco (mV)           -14.6   -13.9   -7.2     -18.0
=======================================  ======  ======  =======  =======

The cascode base current stays forward at every corner under drive, so the reference never has to sink net
avalanche current. The shunt keeps more than 1.9 mA, which is its sinking margin.

Bias loops
----------

Each loop is broken at one terminal of a resistor for a Tian probe: a 0 V source between the terminal and its
node and a current source into the terminal side (loop gain from the operating point, schematic, every corner,
both ranges). The phase margin is the smallest over the ranges.

=============================  ==============================  ==========  ======  ======  =======  =======
Loop                           Break point                     Ranges      tt      ss_hot  ss_cold  ff_cold
=============================  ==============================  ==========  ======  ======  =======  =======
Segment A helper               Xr_ba, terminal at ba           both        111     117     97       96
Segment B helper               Xr_bb, terminal at bb           high        102     115     86       85
vco multiplier                 Xr_vu, terminal at bs           both        75      85      76       68
=============================  ==============================  ==========  ======  ======  =======  =======

The helpers cross over between 0.2 and 1.3 GHz, the multiplier between 0.36 and 0.9 GHz. The supply
common-mode loop (see the note on the supply loop) is broken at the inter-stage network's vcc pin.
