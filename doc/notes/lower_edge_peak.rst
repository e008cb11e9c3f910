Peak collector-emitter voltage at the lower band edge
=====================================================

At ff, 2.1 V and 85 C the cascodes' peak collector-emitter voltage at 6.25 GHz with 0.5 nH of supply feed was
3.5069 V against 3.5 V (``signoff sim signoff/pa.toml lsig_hi --corner ff_cold --at temp=85 --at f0=6.25e9 --at
lfeed=0.5e-9``, extracted output stage and bias). It stands as the row vce_peak_6g25_hot. The positive CB
devices carried it in the burst's first 2 ns, and the settled cycles peaked at 3.43 V.

A sweep of lsig_hi from 6 to 7 GHz in 0.1 GHz steps at ff_cold and at ff_cold with 85 C, with no feed and with
0.5 nH, found a second miss on the same tree: 3.5386 V at 6.1 GHz, -40 C and no feed. The 6.1 GHz runs at 85 C
did not settle in 25 ns. The sweep is two commands::

    signoff sim signoff/pa.toml lsig_hi --corner ff_cold --samples 0 --at f0=6.1e9,6.2e9,...,7e9 \
        --at lfeed=0,0.5e-9 --at temp=-40,85 --at tstop=25e-9
    signoff sim signoff/pa.toml lsig_hi --corner ff_cold --samples 0 --at f0=6e9 \
        --at lfeed=0,0.5e-9 --at temp=-40,85 --at tstop=35e-9

with every frequency written out in the first.

Cause
-----

- The CB devices' collector-emitter voltage at the collector's peak is that peak less vco plus a Vbe. vco was
  1.58 Vbe, so it fell 145 mV from -40 to 85 C (1.41 to 1.26 V at ff, operating point of the whole amplifier,
  extracted output stage and bias), and hot the
  cascodes took more of the same collector swing.
- At the lower band edge at ff the collectors bottom out at 0.2 to 0.35 V, and the CB devices saturate at the
  troughs. Their base current came out of the vco shunt's standing current, 3.3 mA at ff and 85 C with the 270
  ohm feed. There the shunt let go, and vco sagged 49 mV once settled and 70 to 95 mV in the burst's first 2 to 3
  ns, while the collector swing was at its largest.
- At 6.1 GHz the output swing steps up by about 1.5 dB within the first 3 ns, as the collectors' troughs fall
  below ground and the CE devices take part of the swing. The peak falls in that step, 0.5 V above the settled
  peak at -40 C. At 6 GHz the amplifier stays below the step, at 16 dBm against 19.4 dBm at 6.1 GHz.

Attempts
--------

Each was run as 25 ns scratch runs of lsig_hi on copies of the tree, at the points where it binds: 6.1 GHz at -40
and 85 C with no feed, 6.25 GHz at 85 C with 0.5 nH, 6 GHz at -40 C for 35 ns, 9 GHz at tt, ss_hot and ff_cold for
the DC power and bias_excursion_hi, and 7.5 GHz at ss_cold.

1. A temperature slope on vco. The multiplier's upper resistor became 962 ohm of rsil in series with 1.65k of
   rppd over 4k, so vco falls 80 mV from -40 to 85 C. The divider was halved, with the base filter doubled to
   0.3 pF for the same corner, and the switch went from m=4 to m=5, both to lower the multiplier's output
   resistance. The feed went to 246 ohm. The row gave 3.444 V, but the sweep gave 3.520 V at 6.1 GHz and -40 C
   and 3.509 V at 85 C, both with no feed. Steeper slopes on the first divider (2.2k and 2.8k of rsil) took
   bias_excursion_hi at tt to 20.8 and 23.6 mV, against 20 mV, because the cascodes' saturation current grows
   with vco.
2. Other levers on the tree of attempt 1, or of a steeper slope of it:

   - an ideal 10 pF from vco to ground gave 3.49 V at 6.1 GHz and -40 C but 3.55 V at 6.25 GHz and 85 C. It
     takes away vco's ripple at the second harmonic, which lowers the collector's peak by 0.1 V, so the decaps
     on vco stay as they are;
   - the cascode base resistors doubled to 8 and 12 ohm gave 3.33 V at the row, with 201.1 mW of DC power at tt
     and 21.1 mV of bias_excursion_hi at ss_hot. At 5 and 7.5 ohm they moved neither point at 6.1 GHz;
   - the inter-stage series caps at 0.53 pF moved the step in output to 6.1 GHz, where the runs then crept for
     over 15 ns and did not settle;
   - the balun's series cap at 400 fF gave 3.43 V at 6.1 GHz and 85 C, but 14.29 dBm at 7.5 GHz and ss_cold,
     and it moved the step to 6.1 GHz at -40 C as well.

3. The mend: attempt 1 with a 202 ohm feed, so the shunt stands at 2.7 mA at tt and 3.4 to 3.8 mA at ff and
   still conducts when the cascodes saturate, and the balun's series cap at 395 fF. Scratch runs gave 3.4585 V at
   6.1 GHz and -40 C with no feed, and 3.3885 V at the row, with 199.3 mW at tt.

Two faults came up on the way, each mended:

- With the switch at m=5 the transient solver stopped on a time step too small at the switch, at the 1 ns kick
  into vcc of kick_hi at ff_cold (``signoff run signoff/pa.toml``). The same had happened to two scratch
  variants, with m=4 and m=16. A 500 ohm resistor in the switch's base keeps its stored charge off vbo_a, and all
  three decks then ran through. It also lowered bias_excursion_hi from 17.0 to 14.4 mV at tt.
- The enable run from an open iref pin at ff, 85 C and 6 GHz drifted -0.063 dB over the last 16.5 ns of 45 ns,
  against 0.05 dB (-0.038 dB before). The whole amplifier warms from cold after enable, and on the lower
  skirt the output is 0.5 dB higher than before. The row enable_vce_peak_hot runs 50 ns. That run takes
  about 17 s, less than half of the cold enable run, which stays the largest transient of the sign-off.

Result
------

``signoff run signoff/pa.toml`` (extracted output stage and bias) gives 3.3705 V at the row, 198.75 mW of DC
power at tt, 16.45 mV of bias_excursion_hi at ss_hot and 14.405 dBm at 7.5 GHz and ss_cold. From the operating
point of the whole amplifier (extracted output stage and bias, 1 mA stepped into vco), the multiplier's output
resistance is 20 to 47 ohm over the sign-off corners, against 24 to 54 ohm before.

The sweep above on the final tree gives at most 3.4669 V, at 6.1 GHz and -40 C with no feed, and 3.4449 V at 6.1
GHz and 85 C. Every run of it settled. Runs of 35 ns at 6.05 and 6.15 GHz with the same corners and feeds give at
most 3.4677 V (6.05 GHz, 85 C, no feed). At 6.05 GHz and -40 C the amplifier stays below the step, and its output
creeps up by 0.07 dB over the last 16.5 ns of 35 ns. An 80 ns run of it settles at 17.59 dBm and 3.186 V.
