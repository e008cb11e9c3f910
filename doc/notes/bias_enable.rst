Bias at enable
==============

The enable bench steps iref from zero to its corner value at 1 ns, with vcc and the +5 dBm drive already
present. Every bias net starts from its off state: vtd, xa, xb and the output bases at ground, vbd, vcd and
vco at vcc. The mirror gate line (the iref pin) starts at vcc when the sink that is off leaves the pin open, and
near 0.86 of vcc when the sink leaks 1 Meg, as the fixture's sink does for every row but enable_vce_peak_hot.
The design aims to have the PA at full power within about 10 ns of the step.

Failure that led to it
----------------------

The first run of the enable bench at tt on the present driver (``signoff sim signoff/pa.toml enable --corner
tt``, 26 ns, schematic) read 15.7 dBm at the end of the run against 17.5 dBm from the burst start, and its
settling test failed by 147 dB, because the output was still off at the start of the settling window. The
figures over time showed four slow paths in series:

=================================  ===========================================  ===================
Net                                Cause                                        Time after the step
=================================  ===========================================  ===================
mirror gates (iref pin)            1.5 pF of hv PMOS gate at l = 1 um           about 9 ns
vtd                                4 pF shunt compensation charged by 300 uA    about 20 ns
sink reference (cb)                0.3 pF charged by 40 uA                      about 7 ns
vbd                                13 pF of coupling caps and tap decap on      more than 30 ns
                                   1.72k and a 300 uA sink
=================================  ===========================================  ===================

Changes
-------

- Every mirror device runs at l = 0.5 um with half its width, which keeps the current and cuts the gate area by
  four. The iref pin then reaches conduction about 2 ns after the step.
- The tail reference is compensated by 0.15 pF from vtd to qa's base (Miller) in place of 4 pF to ground. The
  loop-gain run (``signoff sim signoff/pa.toml loops``, schematic) gives its crossover at 82 to 269 MHz over
  the corners, below the supply's resonance near 0.65 GHz, and at least 58.6 degrees of margin for every loop.
- The helper loops of the output references are compensated by 0.2 pF and 4k, so the feed lifts xa and xb by
  two Vbe in about 3 ns.
- vbd has its own 1.6 mA chain, and the termination's caps are smaller (see Cascode base sag under drive).
- The sink reference runs at 160 uA with 0.1 pF.

The output power was then within 0.3 dB of its final value about 9.5 ns after the step at tt. With the larger
Miller capacitor of Overshoot from an open pin it takes about 12.8 ns.

Thermal tail after enable
-------------------------

After the bias is up, the output power at tt falls by about 0.17 dB with a time constant near 11 ns, twice the
5.5 ns of an Nx=10 HBT. The burst-start benches do not show it, because they start from an operating point in
which every device already carries its quiescent dissipation. Turning off the self-heating of every HBT of the
bias block in a scratch copy of the enable deck (tt, 32 ns, schematic) removed the tail, and turning it off in
the output stage did not. Turning it off in the output references alone, in the tail reference alone or in the
vco multiplier alone took away at most a third of it, so the tail comes from the bias block's HBTs together.
The output stage's quiescent current follows vbo_a steeply, about 0.12 dB of output power for each mV of
vbo_a, so a 1.6 mV drift of vbo_a as the references warm up moves the output power by 0.2 dB.

Runs of the enable bench, each at the four corners (``signoff sim signoff/pa.toml enable``, schematic):

=======  ==============================================  =================================================
Length   Result                                          Output power, settling test
=======  ==============================================  =================================================
26 ns    first driver bias, before the changes above     tt 15.7 dBm, not up at the start of the window
32 ns    changes above                                   ss_hot 16.05 dBm met; tt -0.123 dB, ss_cold
                                                         -0.139 dB, ff_cold -0.054 dB over the window
40 ns    the same circuit, longer run                    ss_hot 16.04 dBm and ff_cold 19.65 dBm (3.45 V)
                                                         met; tt -0.068 dB and ss_cold -0.085 dB over the
                                                         window
40 ns    inter-stage loaded on the collector side, vbd   ss_hot 16.81 dBm met; tt -0.052 dB (17.92 dBm),
         0.72 V below vcc (``make own-corners``)         ss_cold -0.072 dB (15.76 dBm), ff_cold -0.056 dB
                                                         (19.23 dBm, 3.38 V) over the window
40 ns    drawn output stage and bias block, networks     ff_cold 19.58 dBm and 3.19 V met (-0.049 dB);
         retuned for them (``.ci/run``, binding          ss_cold -0.075 dB (15.81 dBm) over the window
         corners only)
50 ns    the same, at ss_cold only, klu solver           15.80 dBm met (-0.031 dB), 96 CPU seconds
55 ns    the same                                        15.80 dBm met (-0.020 dB), 106 CPU seconds
=======  ==============================================  =================================================

The enable bench runs 45 ns at ff_cold, the corner that binds enable_vce_peak, where the run settles (see
Overshoot from an open pin), and the row
enable_pout runs it for 50 ns at ss_cold, its binding corner (``signoff sim signoff/pa.toml enable --corner
ss_cold --at tstop=50e-9,55e-9``, extracted output stage and bias, two runs at once). The longer run costs more
than the 1.5 CPU minutes that a driven run is allowed, which the klu solver (design note Transient step
control) made room for in the whole sign-off. What would shorten the tail is an output bias that depends less on
vbo_a, which is also what the mismatch runs ask for (output power from 14.1 to 16.9 dBm over five mismatch
samples at ss_hot, from ``signoff sim`` with the lsig_hi bench, schematic, before the changes above).

Overshoot from an open pin
--------------------------

With the sink open before the step, the iref pin starts at vcc and every PMOS feed starts fully off. When iref
steps on, the pin slews down and the feeds of vtd (300 uA) and of qb (9.4 uA) turn on together about 2.5 ns
later. vtd charges quickly, while xr, which drives qa's base, starts near 0.18 V and rises mainly on the charge
that the Miller capacitor from vtd pushes into it. qa, the loop's sink, therefore conducts only after vtd has
passed its settled level, and for 2 to 3 ns the tail passes about half as much current again. The driver bounds
the drive by its tail, so the inter-stage input swings harder and the output stage's collectors follow. With
the fixture's 1 Meg of sink leakage the pin rests near 0.86 of vcc, the feeds leak enough to hold xr near
0.42 V, and the overshoot of vtd stays near 12 mV, which is why the enable rows at 9 GHz and -40 C did not show
it.

The row enable_vce_peak_hot leaves the pin open (rsink of 1 G in the fixture) at ff with fast passives, 85 C,
2.1 V and 6 GHz, where the output stage runs close to its peak collector-emitter voltage for its drive. Before
the change it read 3.624 V against the specification's 3.5 V (``signoff sim signoff/pa.toml enable --corner
ff_cold --at temp=85 --at f0=6e9 --at rsink=1e9 --at tstop=50e-9``, extracted output stage and bias). vtd rose
70 mV above its settled level 6 ns after the step.

Attempts, each in scratch decks of the whole amplifier with the extracted output stage and the bias block's
extracted netlist edited by hand: the peak collector-emitter voltage over a 20 ns run from an open pin at 6 GHz,
the output power's drift in the settling test of the 40 ns run at ff_cold and 9 GHz with the fixture's 1 Meg, and
the time after the step at which the output power at tt is within 0.3 dB of its value at 40 ns:

==========================================  ===============  ===============  ==============  ==========
Tail reference                              ff, 85 C, 2.1 V  tt, 85 C, 2.1 V  ff_cold, drift  tt, 0.3 dB
==========================================  ===============  ===============  ==============  ==========
0.15 pF Miller (before)                     3.624 V          3.469 V          -0.050 dB       9.0 ns
0.25 pF Miller                              3.211 V          3.040 V          -0.058 dB       not run
0.3 pF Miller                               3.206 V          2.978 V          -0.061 dB       12.8 ns
10k between the gate line and vtd's feed    3.330 V          3.393 V          not run         10.3 ns
14k between the gate line and vtd's feed    3.207 V          3.397 V          not run         11.0 ns
20k between the gate line and vtd's feed    3.201 V          3.117 V          -0.052 dB       12.0 ns
60k between the gate line and vtd's feed    2.992 V, not up  not run          not run         not run
                                            within 20 ns
==========================================  ===============  ===============  ==============  ==========

The Miller capacitor is now 0.3 pF. Its larger charge turns qa on together with vtd, whatever the pin's level
before the step, and it removes the overshoot at tt as well as at ff. A gate resistor only delays vtd's feed, and
one large enough to clear tt at 85 C delays the enable as much. The price is a slower start: with the drawn 0.3 pF
the output power is within 0.3 dB of its value at 40 ns about 12.8 ns after the step at tt (enable bench at tt,
extracted output stage and bias). vtd comes up about 3 ns later at ff_cold as well, where the overshoot was small,
and the bias block's thermal tail then leaves the 40 ns run at ff_cold outside the settling test by up to 0.011
dB. That run was already at the edge of the test before the change. enable_vce_peak and enable_vce_peak_hot
therefore run 45 ns, where the scratch decks drift by -0.044 dB at ff_cold and -0.032 dB at 85 C.
