Bias at enable
==============

The enable bench steps iref from zero to its corner value at 1 ns, with vcc and the +5 dBm drive already
present. Every bias net starts from its off state: the mirror gate line (the iref pin) near 1.6 V, vtd, xa,
xb and the output bases at ground, vbd, vcd and vco at vcc. The design aims to have the PA at full power within
about 10 ns of the step.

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

The output power is within 0.3 dB of its final value about 9.5 ns after the step at tt.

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

The enable bench runs 40 ns at ff_cold, the corner that binds enable_vce_peak, where the run settles, and the row
enable_pout runs it for 50 ns at ss_cold, its binding corner (``signoff sim signoff/pa.toml enable --corner
ss_cold --at tstop=50e-9,55e-9``, extracted output stage and bias, two runs at once). The longer run costs more
than the 1.5 CPU minutes that a driven run is allowed, which the klu solver (design note Transient step
control) made room for in the whole sign-off. What would shorten the tail is an output bias that depends less on
vbo_a, which is also what the mismatch runs ask for (output power from 14.1 to 16.9 dBm over five mismatch
samples at ss_hot, from ``signoff sim`` with the lsig_hi bench, schematic, before the changes above).
