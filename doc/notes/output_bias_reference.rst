Output stage bias and cascode reference
=======================================

Each output segment's bases sit on a beta-helper mirror in ``pa_bias_output``. A PMOS feed from the iref
mirror gate (79 um at l = 1 um, 165 uA, the same 2.08 uA per um as the iref diode) drives an Nx=1 reference HBT
at the array's density of about 0.15 mA an emitter. The reference's base returns to vbo through 6k, the base
ballast times the emitters it stands for, and an Nx=10, m=2 helper drives vbo with 0.5 mA standing in a 1.6k
bleed. The feed is 10% over the 1:120 (segment A) and 1:80 (segment B) ratio because the reference self-heats by
about 2.5 K. The helper runs at 25 uA an emitter, so the reference stack stays near 1.7 V at ss_cold and the
feed keeps 0.19 V. Each helper loop is compensated by 0.4 pF and 2k on the reference collector, small enough
for the feed to charge it within a few ns at enable (see Output bias slow to come up after enable). A 1 Meg
rhigh from each reference collector to ground takes the feed's leakage when iref is zero.

Each base returns to vbo through 100 ohm (segment A) or 150 ohm (segment B) of rppd, 600 ohm per Nx=10 device,
the same material as the inter-stage loading. With the helper's 52 ohm the bias time constant against the
coupling caps is 0.6 ns (4 pF) and 0.55 ns (2.7 pF). The ballasts also set the bases' common-mode impedance near
6 GHz, so vbo carries no decap. The common-emitter devices sit at 0.37 V, so at idle each dissipates 0.55 mW and
self-heating moves its current by a few percent; no emitter ballast is used (see Output power drift from
self-heating).

vco comes from a Vbe multiplier on an Nx=10 shunt, fed from vcc through 202 ohm. Its upper resistor is 962 ohm of
rsil in series with 1.65k of rppd, over 4k, so vco sits at 1.65 Vbe at 27 C and the common-emitter collectors stay
near 0.55 V. The upper resistor was 3k (1.4 Vbe, 0.37 V) until the mend of design note Inside the band, and 4.6k over
8k until design note Peak collector-emitter voltage at the lower band edge. A follower cannot serve here,
because its base would sit one Vbe above vco, at 2.0 to 2.2 V, above the 1.9 V supply. The shunt sinks whatever
the cascodes return and sources up to its standing current. The shunt and its divider return to ground through
an Nx=10, m=5 HBT whose base sits on vbo_a through 500 ohm, saturated at 30 to 45 mV while the bias is up. With
iref at zero the switch is off, nothing flows in the feed, and vco rests at vcc (see Output bias with iref at zero).

In the low range ``lo`` (from the shared inverter in ``pa_bias``) drives an NMOS that pulls segment B's helper
base to ground. The reference and the helper then carry nothing, the feed's 165 uA goes into the pull-down, and
vbo_b rests at 0 V on its bleed. The section has three hv MOS.

Operating point
---------------

From ``signoff sim signoff/pa.toml bias`` and ``lsig_hi`` (9 GHz, +5 dBm, 0.3 nH feed) at each corner, schematic,
with the driver of the tree of the time:

=======================================  ======  ======  =======  =======
Figure                                   tt      ss_hot  ss_cold  ff_cold
=======================================  ======  ======  =======  =======
Feed drain-source voltage (V)            0.435   0.438   0.195    0.412
vbo (V)                                  0.803   0.757   0.868    0.857
vco (V)                                  1.184   1.129   1.249    1.252
Supply with iref at zero (mA)            0.082   0.056   0.003    1.59
vco excursion under drive (mV)           4.1     7.8     2.0      29.7
=======================================  ======  ======  =======  =======

The supply current with iref at zero at ff_cold flows in the driver's tail. Under drive the cascode base current
is forward at every corner, so vco only ever sags. At ff_cold that drive takes 19.6 dBm and 245 mW from the stage,
the collectors fall to 0.33 V at the trough and the cascodes saturate there, so their base current approaches the
shunt's 3.4 mA standing current and vco sags by 30 mV, over the 20 mV budget. The sag falls with the drive
(0.8 mV at ff_cold and 6 GHz, where the same run delivers 13.6 dBm).

Bias loops
----------

Each loop is broken at one terminal of a resistor for a Tian probe: a 0 V source between the terminal and its
node and a current source into the terminal side (loop gain from the operating point, extracted output stage and
bias, every corner, both ranges, loops bench of ``signoff run signoff/pa.toml``). The phase margin is the smallest over the ranges.

=============================  ==============================  ==========  ======  ======  =======  =======
Loop                           Break point                     Ranges      tt      ss_hot  ss_cold  ff_cold
=============================  ==============================  ==========  ======  ======  =======  =======
Segment A helper               Xr_ba, terminal at ba           both        65      74      67       56
Segment B helper               Xr_bb, terminal at bb           high        65      73      66       58
vco multiplier                 Xr_vu, terminal at bs           both        66      76      64       60
=============================  ==============================  ==========  ======  ======  =======  =======

The helpers cross over between 0.9 and 2.6 GHz, the multiplier between 0.18 and 0.40 GHz. The supply
common-mode loop (see the note on the supply loop) is broken at the inter-stage network's vcc pin.
