Inside the band
===============

The driven rows held 14 dBm and 3.5 V at 6, 9 and 12 GHz only. Two points between them miss, on the extracted
output stage and bias with the other blocks from their schematics (``signoff sim signoff/pa.toml lsig_hi``, 25
ns runs):

- At ss_cold and 7.5 GHz the output power is 13.61 dBm, against the specification's 14 dBm from 6 to 12 GHz.
  With the tail reference's larger Miller capacitor (design note Bias at enable) it is 13.57 dBm.
- At ff_cold and 6.5 GHz the peak collector-emitter voltage is 3.574 V (3.550 V with no feed, 3.546 V with 0.5
  nH), against 3.5 V. The output power there is 20.05 dBm. The CB device of segment A on the positive side
  carries the peak, and the settled cycles alone peak at 3.49 V.

Both stand as rows, pout_7g5 and vce_peak_6g5, and both are listed in ``signoff/pending``.

Cause
-----

At the +5 dBm drive the tail bounds the drive, so the output follows the inter-stage transimpedance and the
balun's load on the collectors. Scratch runs of the whole amplifier (10 ns from the operating point, which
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
runs in the lower band at the edge of the settling test. The circuit is as it was, and the two rows stand in
``signoff/pending`` with 13.57 dBm and 3.574 V (``signoff run signoff/pa.toml``). What the analysis points to is a drive that does not rise
where the balun's load does, which the present two-resonator network cannot give at both corners, and an
output stage whose output depends less on its own temperature on the lower skirt.

The collectors' common-mode termination at the second harmonic also sets the peak on the saturated plateau,
through its phase more than its magnitude. In the same 10 ns scratch runs, eight tap decaps in place of six (7.5
pF) brought the peak at 6.5 GHz and ff_cold to 3.48 V with the output power elsewhere within 0.05 dB, and ten
brought it to 3.42 V. Both take the common-mode impedance between the tap resonance and the balun's trap to 5.0
and 5.5 ohm near 18 GHz, over the 5 ohm of zcm_max, and the DC power that a larger tail would need at 7.5 GHz
(6 mW at tt for 0.35 dB at ss_cold) is more than pdc_hi leaves.
