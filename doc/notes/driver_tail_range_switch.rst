Range switch of the driver tail reference
=========================================

The first range switch of the driver tail reference was an hv NMOS pass device in series with a 120 uA PMOS leg
into vtd, its gate on the hi pin. At ss_cold and 1.9 V the operating point of a scratch deck with the whole bias
showed the leg's drain at 1.88 V and only 102 uA in the reference diode instead of 190 uA, so the tail ran at
3.1 mA.

The source of the switch sits at vtd, about 0.87 V at -40 C, so its gate-source voltage is about 1.0 V. With the
body effect of a source 0.87 V above the substrate the hv NMOS stays below threshold there.

The tail reference now takes its whole current from one PMOS feed in both ranges. In the low range an npn13G2
copy of the sink reference takes part of it from vtd, and an hv NMOS at ground potential in that copy's emitter
switches it. A one-device inverter (hv NMOS with a 200k rhigh load) drives that switch, so the hi pin still sees
gates only.

With 130 uA taken from the 300 uA reference, the low-range tail ran at 0.74 of the high-range tail and the
driver bench at ss_hot gave 7.1 dBm in the low range against 15.0 dBm in the high range, below the
specification's 8 dBm. The copy now takes 60 uA. Plain 12 ns runs at 9 GHz built from the driver bench
(schematic) then give:

========  ================  ===============  =========
Corner    High range (dBm)  Low range (dBm)  Step (dB)
========  ================  ===============  =========
tt        17.8              11.3             6.6
ss_hot    14.9              8.5              6.4
ss_cold   16.7              10.0             6.7
ff_cold   19.7              14.6             5.1
========  ================  ===============  =========

With the PTAT tail
------------------

The tail reference is now a loop that holds the Vbe step of qa over qb across the replica's emitter resistor,
and the low-range copy of the sink reference draws its current from qa's 300 uA feed at vtd. Taking 60 uA there
lowers qa's density by a fifth and the step by Vt ln 1.25, so at ss_cold, where the tail is least, short driven
runs of the whole amplifier in the low range (plain deck, 3 ns, schematic) gave 8.06 dBm against the
specification's 8 dBm. The copy now has 950 ohm in its emitter and takes about 40 uA, and the low-range tail is
0.92 of the high-range tail at tt (driver bench, 4.82 against 5.25 mA). Segment B's cut does most of the step.

From ``signoff sim`` with the lsig_lo and range benches (schematic):

=========  ================  ===============  =========  ===================
Corner     High range (dBm)  Low range (dBm)  Step (dB)  Low over high, Pdc
=========  ================  ===============  =========  ===================
tt         17.1              11.0             6.1        0.56
ss_hot     16.0              9.9              6.1
ss_cold    14.4              8.4              6.0
ff_cold    19.2              12.9             6.3        0.53
=========  ================  ===============  =========  ===================

At ff_cold the high-range run of the range bench drifts by 0.078 dB between its two windows, so the range rows
there are not measured, although the figures are printed.

Low-range tail after the inter-stage change
-------------------------------------------

The inter-stage network now loads the collector side (see Base swing at the band edges), which gives the output
stage more swing in the middle of the band. With the 40 uA copy the range bench (``signoff sim signoff/pa.toml
range``, from ``make own-corners``, schematic) read 13.2 dBm in the low range at tt against 17.9 dBm in the high
range, and a low-range DC power of 0.619 of the high range's, over the 0.6 that range_pdc_ratio allows.

The copy is now two emitters with 475 ohm and a 40 um switch, so it takes about 80 uA, qa runs at 5.9 times qb's
density, and the low-range tail is about 0.85 of the high-range tail. The lsig_lo bench (``signoff sim signoff/pa.toml lsig_lo``
at tt and ss_cold, schematic) reads 12.1 dBm and 110 mW at tt, 0.56 of the 196 mW that lsig_hi draws there, and
9.6 dBm at ss_cold. A 120 uA copy gave a ratio of 0.50 and a step of 7.2 dB at tt (range bench),
but would have left psat_lo at ss_cold near 8.3 dBm by the same scaling, so it was not kept.
