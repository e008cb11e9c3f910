Small-signal bandwidth against the stretch rows
===============================================

The stretch rows bw_low and bw_high ask for a 3 dB bandwidth of the high range's small-signal gain from 5 to 13 GHz.
They gate nothing. The networks are tuned for output power from 6 to 12 GHz under drive, where the tail bounds the
drive, and the small-signal gain has a valley near 7 to 8 GHz and its peak near 11 GHz. The 3 dB edges therefore
sit round the peak, not at the band edges.

Gain of the extracted output stage and bias block with the retuned inter-stage and balun (``signoff sim
signoff/pa.toml sp_hi --corner tt,ss_hot,ss_cold,ff_cold``, Sds21 in dB):

.. list-table::
   :header-rows: 1

   * - Corner
     - 5 GHz
     - 6 GHz
     - 7 GHz
     - 8 GHz
     - 9 GHz
     - 10 GHz
     - 11 GHz
     - 12 GHz
     - 13 GHz
   * - tt
     - 6.9
     - 19.2
     - 18.3
     - 18.2
     - 19.5
     - 21.4
     - 22.8
     - 21.8
     - 18.9
   * - ss_hot
     - 9.1
     - 16.8
     - 15.5
     - 16.2
     - 18.1
     - 20.3
     - 20.6
     - 17.8
     - 14.4
   * - ss_cold
     - 10.3
     - 18.8
     - 17.3
     - 17.8
     - 19.6
     - 22.0
     - 23.1
     - 20.8
     - 17.2
   * - ff_cold
     - 5.3
     - 20.2
     - 22.1
     - 21.4
     - 21.9
     - 23.3
     - 24.8
     - 25.2
     - 23.5

At 5 GHz the gain is 12 to 20 dB below its peak at every corner, because the balun's third-order bandpass and the
inter-stage network both fall steeply below 6 GHz. A lower edge at 5 GHz needs both networks to pass a band of 2.6
to 1 in place of 2 to 1, while pout_12g keeps only 0.8 dB over its 14 dBm at ss_cold (last ``.ci/run``).

Attempts
--------

Each attempt changed pa_interstage in a copy of the project and ran ``signoff sim signoff/pa.toml sp_hi --corner
tt,ss_hot,ss_cold,ff_cold`` (extracted output stage and bias). The worst figures over the four corners:

.. list-table::
   :header-rows: 1

   * - Attempt
     - bw_low (GHz, at most 5)
     - bw_high (GHz, at least 13)
     - gain_min (dB, at least 15)
     - mu_dd_min
   * - as built (222 ohm loading, 0.36 nH output coils, 0.53 pF series caps, 0.7 nH feed coils)
     - 9.35 (ff_cold)
     - 12.02 (ss_hot)
     - 15.48 (ss_hot)
     - 1.026
   * - 1. loading 160 ohm, for a lower Q and less ripple
     - 8.89 (ss_cold)
     - 12.14 (ss_hot)
     - 15.21 (ss_hot)
     - 1.056
   * - 2. output coils 0.45 nH, to lift the valley near 7 GHz
     - 9.11 (ff_cold)
     - 11.70 (ss_hot)
     - 14.76 (ss_hot)
     - 1.038
   * - 3. series caps 0.75 pF and feed coils 0.85 nH, to move the lower edge down
     - 8.90 (ff_cold)
     - 11.27 (ss_hot)
     - 14.05 (ss_hot)
     - 0.959

The lower loading narrows the ripple most and still leaves both edges far from 5 and 13 GHz. It also lowers the
transimpedance that sets the output stage's drive, which the output-power rows need at ss_hot. The longer output
coils and the larger coupling trade the upper edge and the gain floor for a small gain in the lower edge, and the
third attempt takes mu below 1. None was kept, and the stretch rows stay unmet with bw_low 9.35 GHz and bw_high
12.02 GHz as built, the best figures being 8.89 GHz and 12.14 GHz from the first attempt.
