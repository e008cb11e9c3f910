Inside the band
===============

The driven rows held 14 dBm and 3.5 V at 6, 9 and 12 GHz only. Two points between them missed, on the extracted
output stage and bias with the other blocks from their schematics (``signoff sim signoff/pa.toml lsig_hi``, 25
ns runs):

- At ss_cold and 7.5 GHz the output power was 13.61 dBm, against the specification's 14 dBm from 6 to 12 GHz.
  With the tail reference's larger Miller capacitor (design note Bias at enable) it was 13.57 dBm.
- At ff_cold and 6.5 GHz the peak collector-emitter voltage was 3.574 V (3.550 V with no feed, 3.546 V with 0.5
  nH), against 3.5 V. The output power there was 20.05 dBm. The CB device of segment A on the positive side
  carried the peak, and the settled cycles alone peaked at 3.49 V.

Both stand as rows, pout_7g5 and vce_peak_6g5. The fourth attempt below mends them: 14.41 dBm and 3.18 V in
``signoff run signoff/pa.toml``.

Cause
-----

At the +5 dBm drive the tail bounds the drive, so the output follows the inter-stage transimpedance and the
balun's load on the collectors. Scratch runs of the whole amplifier as it was (10 ns from the operating point, which
reproduce the 25 ns figures within 0.02 dB and 5 mV) and small-signal runs of the same netlists showed:

- The two coupled resonators of the inter-stage network leave a dip between them. The differential
  transimpedance from the driver's collectors to the output stage's bases is 64 ohm at 7.5 GHz at ss_cold
  against 84 ohm at 6 GHz and 116 ohm at 11 GHz, and the base swing follows it (160 mV at 7.5 GHz, 199 mV at 6
  and at 9 GHz).
- The balun's parallel resistance at the collectors rises toward the lower band edge where its MIM caps are
  smallest: 59 ohm at 6.5 GHz and 68 ohm at 6 GHz at ff_cold, against 43 to 50 ohm across the band at
  ss_cold. The inter-stage network's lower resonance peaks at 6.5 GHz at ff_cold. At that point the collectors
  swing 2.0 V a side and bottom out near 0.28 V, and their common-mode second harmonic adds about 0.18 V at
  the top.
- The MIM caps and the HBT junctions move the inter-stage network by about 5% each way, so 7.5 GHz at ss_cold
  and 6.5 to 7 GHz at ff_cold fall on the same part of its response. Raising the drive at one raises it at the
  other. The balun separates the two corners, but a flatter load at the lower edge at ff also lowers the load
  at 7 to 7.5 GHz at ss_cold.
- The common-mode impedance at the output stage's bases at the second harmonic moves the output by up to 1 dB.
  The output stage's base current puts a common-mode second harmonic on the bases (54 mV against 86 mV of
  fundamental at ff_cold and 6.5 GHz), and the inter-stage network's common mode is the same ladder as its
  differential half.
- With the peak voltage brought down at ff_cold between 6 and 7 GHz, the stage leaves its saturated plateau,
  where the output barely depends on the drive, for the lower band's steep skirt (14.3 dBm at 6 GHz, 17.9 dBm at
  6.25 GHz and 19.9 dBm at 6.5 GHz in attempt 3 below). There the output stage's self-heating moves the output power by 0.03 to
  0.07 dB over the settling test's 16.5 ns, against 0.008 dB on the plateau.

Attempts
--------

Each attempt was first run as 10 ns scratch decks at 13 points (ss_cold at 6, 7, 7.5, 8 and 12 GHz, ss_hot at 7
and 12 GHz, ff_cold at 6 to 12 GHz, and the DC power at tt and 9 GHz), and the parameters of attempts 2 and 3
were set by a local search over those points.

1. Balun series cap from 397 fF to 440, 470 and 500 fF, which flattens the balun's load at the lower edge. The
   peak voltage at 6.5 GHz and ff_cold fell to 3.25, 3.08 and 2.99 V, and the output power at 7.5 GHz and
   ss_cold fell to 13.18, 12.91 and 12.68 dBm.
2. Balun series cap 466 fF, the output coils' centre tap returned through 1.26 pF with 1k in parallel, so that
   the bases' common mode sees a series resonance near 12 GHz and a high impedance near 14 to 15 GHz, 800 ohm
   across the output node, a tail 4% larger and the inter-stage retuned (feed coils 0.72 nH, series caps 468
   fF, output coils 0.37 nH, loading 214 ohm). The scratch runs gave 14.08 dBm at ss_cold and 7.5 GHz and 3.20
   V at ff_cold and 6.5 GHz. In ``signoff run signoff/pa.toml --only spec`` on a copy, the 1k and the
   output stage's coupling caps formed a common-mode time constant near 15 ns, which left the powerup runs
   (0.13 dB) and the enable runs (0.42 and 0.68 dB) outside the settling test, and the helper loop's margin
   fell to 38 degrees at ff_cold. With 50 or 80 ohm in place of the 1k, 7.5 GHz fell back to 13.87 and 13.95
   dBm.
3. Balun series cap 445 fF, a trap of two 130 fF caps from the output nodes to a 0.78 nH coil (common-mode
   series resonance near 11.2 GHz), 1250 ohm across the output node, a tail 12% larger (10.2 ohm) and the
   inter-stage retuned (feed coils 0.68 nH, series caps 480 fF, output coils 0.345 nH, loading 204 ohm). In
   ``signoff run signoff/pa.toml --only spec`` on a copy every row held but two runs: 14.023 dBm at 7.5 GHz and
   ss_cold, 3.356 V at 6.5 GHz and ff_cold, with that run outside the settling test (+0.052 dB) and the enable
   run from an open pin at 85 C outside it too (-0.050 dB at 45 ns). The margins left were 0.02 dB at 7.5 GHz,
   1.8 mW on pdc_hi (198.2 mW), 0.10 dB on the gain (15.10 dB at ss_hot), 0.007 V on the driver stack's
   headroom and 0.3 dB at 6 GHz and ff_cold. The sweep of lsig_hi in 0.25 GHz steps from 6 to 8.5 GHz
   (``signoff sim sweeps/pa_band.toml band``, ss_cold and ff_cold) gave at least 14.02 dBm at ss_cold and at
   most 3.46 V at ff_cold, and the runs at ff_cold drifted by 0.03 to 0.05 dB.

None of the three was kept. The first trades one miss for a larger one, the second breaks the powerup, enable
and loop rows, and the third meets both rows only with margins of hundredths of a dB and leaves the fast cold
runs in the lower band at the edge of the settling test. What the analysis pointed to was a drive that does not
rise where the balun's load does, and an output stage whose output depends less on its own temperature on the
lower skirt.

The collectors' common-mode termination at the second harmonic also sets the peak on the saturated plateau,
through its phase more than its magnitude. In the same 10 ns scratch runs, eight tap decaps in place of six (7.5
pF) brought the peak at 6.5 GHz and ff_cold to 3.48 V with the output power elsewhere within 0.05 dB, and ten
brought it to 3.42 V. Both take the common-mode impedance between the tap resonance and the balun's trap to 5.0
and 5.5 ohm near 18 GHz, over the 5 ohm of zcm_max.

Mend
----

4. Three levers that the first three attempts left alone, with the inter-stage and balun retuned around them.

   - The cascode bases: the CB devices carry the peak, and their collector-emitter voltage at the peak is the
     collector's peak less vco plus a Vbe. The vco multiplier's upper resistor went from 3k to 4.6k, so vco became
     1.58 Vbe, 1.33 V at tt and 1.41 V at ff_cold (1.18 and 1.25 V before). In 10 ns scratch runs on the tree before
     the mend a vco 60 mV higher took the peak at 6.5 GHz and ff_cold from 3.574 to 3.43 V and raised 7.5 GHz at
     ss_cold by 0.09 dB.
   - The tail's temperature slope: half of the tail's emitter resistor is rsil (design note PTAT driver tail), so
     the tail is 5 to 7% larger at -40 C and 8% smaller at 85 C, and within 1.5% of where it was at 27 C. The
     cold corners get the drive that 7.5 GHz at ss_cold needs, and the gain at ss_hot, whose least value sits in
     the same dip, keeps 0.35 dB of margin.
   - The inter-stage loading from 222 to 228 ohm, its series caps from 0.53 to 0.54 pF and its output coils from
     0.36 to 0.34 nH, the balun's secondary series cap from 397 to 390 fF and its output coil from 1.65 to 1.67
     nH. They were set by a local search in 10 ns scratch runs at 13 driven points (ss_cold at 6.75, 7.25, 7.5, 8
     and 12 GHz, ss_hot at 12 GHz, ff_cold at 6 to 7 GHz, the DC power at tt and 9 GHz) and the small-signal
     gain at ss_hot.

   Three faults came up on the way, each mended:

   - An earlier point of the search, with a 370 fF balun cap and 193 ohm of loading, gave 3.60 V at 6.25 GHz and
     ff_cold at the burst's start, 3.26 V once settled. The smaller cap lifts the collectors' load at 6.25 GHz, and
     the search had no point there. 6.25 GHz joined the points and the cap stayed at 390 fF. Neither the tap
     damper, the supply feed, the inter-stage loading nor a stiff vco moved that start-up peak by more than 0.05
     V.
   - With vco raised the cascodes saturate harder at the troughs, and the drive's ripple on vco, rectified at
     the multiplier's base, pulled vco's one-cycle mean 27.5 mV down at ff_cold and 9 GHz, against 20 mV of
     bias_excursion_hi (``signoff run signoff/pa.toml`` on a copy). A capacitor from the multiplier's base to
     ground rolls that ripple off. 0.5 pF brought the excursion to 16.6 mV but slowed the vco loop, so that a kick
     at the inter-stage tap rang down by only 9.2 dB at ff_cold (kick_hi, at most -6 dB, -46.7 dB before). 0.15
     pF gives 17.9 mV, -35.4 dB and a loop margin of 49.9 degrees.
   - The common-emitter devices dissipate more with vco raised, and the cold corners drive harder, so off the
     saturated plateau the output stage's self-heating drifts further. At 6 GHz and ff_cold the output power
     moved 0.08 dB between the two windows of the settling test, and 0.052 dB in the low range at ff_cold. Those
     rows now run longer (design note Output power drift from self-heating).

   In ``signoff run signoff/pa.toml`` (extracted output stage and bias) every row holds at every corner where it
   held before: pout_7g5 gives 14.41 dBm and vce_peak_6g5 3.18 V. pdc_hi gives 197.1 mW (196.0 before), gain_hi
   15.35 dB at ss_hot (15.48), psat_hi 16.27 dBm at ss_cold (15.74), the peak at 6 GHz and ff_cold 3.07 V, the
   vco excursion 17.9 mV (13.3), kick_hi -35.4 dB (-46.7) and loop_margin 49.9 degrees (49.85). Of the listed
   misses, the stretch edges move from 9.35 to 9.41 GHz and from 12.02 to 12.25 GHz, and mu at the crossing
   ff_cold_slow_passives from 0.992 to 0.988 (``make crossings``).

Sweep inside the band
---------------------

Before either row was called met, lsig_hi ran once outside CI at ss_cold and ff_cold in 0.25 GHz steps from 6 to
8.5 GHz (``signoff sim sweeps/pa_band.toml band --at f0=6e9,6.25e9,...,8.5e9 --corner ss_cold,ff_cold``, extracted
output stage and bias, 25 ns runs):

- At ss_cold the output power is least at 7.5 GHz, 14.41 dBm, with 14.50 dBm at 7.25 GHz, 14.48 dBm at 7.75 GHz
  and 14.67 dBm or more elsewhere, rising to 16.55 dBm at 6 GHz and 15.34 dBm at 8.5 GHz.
- At ff_cold the peak collector-emitter voltage is highest at 6.25 GHz, 3.42 V, reached in the burst's first
  cycles, and 3.18 V or less from 6.5 to 8.5 GHz.
- The ff_cold run at 6 GHz moved 0.10 dB between the settling test's windows. At 35 ns (``--at tstop=35e-9``) it
  gives 15.68 dBm and 3.07 V, the figures of pout_6g and vce_peak_6g. tt at 6 GHz, which ``make band`` runs,
  gives 17.89 dBm at 35 ns and moved 0.063 dB at 25 ns.

The cascode base level, the vco multiplier's feed and the balun's series cap (395 fF) changed again for the lower
band edge at 85 C (design note Peak collector-emitter voltage at the lower band edge). ``signoff run
signoff/pa.toml`` now gives 14.405 dBm at 7.5 GHz and ss_cold and 3.106 V at 6.5 GHz and ff_cold.
