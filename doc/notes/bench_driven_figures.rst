Figures of the driven benches
=============================

The driven benches share one fixture (benches/driven.inc). vcc comes from an ideal source through the feed lfeed
(0.3 nH in the standard benches) and 0.2 ohm, iref is sunk by a current source with 1 Meg and 0.2 pF across it, and
the range pin is driven through 10k. A diode across the sink stands for its output saturating near ground while vcc
is still low. The drive is +5 dBm available from 2 x 50 ohm in opposite phases (0.795 V peak per side), at full
amplitude from its first cycle at tdrive, and the antenna port is loaded with 50 ohm. Every probe list (output
HBT stress, collectors, bias nets, driver stack, PMOS feeds) is kept in benches/probes.inc, and each deck writes
every saved vector with ``wrdata all``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Start
     - Run
   * - lsig_hi, lsig_lo
     - operating point, drive from t = 0
     - 25 ns, maximum step 2 ps
   * - powerup
     - vcc ramped from 0 in 10 ns, drive from 40 ns
     - 65 ns, maximum step 50 ps
   * - enable
     - vcc and drive present, iref stepped on at 1 ns
     - 26 ns
   * - range
     - both ranges in one deck, each as lsig
     - 2 x 25 ns

The powerup bench takes its 50 ps maximum step from tstep, because a 1 ps tstep caps every step of the undriven
start-up. Once the drive starts, the error control sets the step. Band edges and feed ends are rows on lsig_hi with
``at = {f0 = ...}`` or ``at = {lfeed = ...}``, and ``signoff sim ... --at lfeed=0.1e-9`` sets the feed of any bench
in the same way.

Settling
--------

The slowest time constant left is the HBTs' self-heating (about 5.5 ns). Output power and DC power of the last
10 cycles are compared with 10 cycles that end 16.5 ns earlier, three time constants, and a run in which either
moved by more than 0.05 dB fails after printing its figures. The windows hold whole cycles of the drive frequency,
so the same post serves 6, 9 and 12 GHz. A run too short to place the earlier window after the drive start fails.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - pout_dbm
     - fundamental of the antenna voltage over the last 10 cycles, into 50 ohm
   * - pdc_mw
     - mean of supply source voltage times its current over the same cycles, iref's branch included
   * - pae_pct
     - output power less the available +5 dBm, over pdc_mw
   * - vce_peak_v, vce_*_v
     - largest collector-emitter voltage of each output HBT (CE and CB, both halves, both segments) over the whole
       run, the start included
   * - vcb_peak_v, vcb_*_v
     - the same for the collector-base voltage (the kit's vbc_max is 5.1 V)
   * - cm_ratio
     - fundamental of (col_p + col_n)/2 over fundamental of col_p - col_n, last 10 cycles
   * - excursion_vco_mv, excursion_vcd_mv, excursion_mv
     - largest deviation of the one-cycle running mean of vco and vcd from their level at the drive start, over
       the windows that end 2 ns or more after it
   * - stack_headroom_v
     - 0.4 V less the largest forward base-collector voltage of tail, pair and cascode of the driver over the last
       10 cycles, so that a device counts as saturated above 0.4 V
   * - drv_quiescent_ma, drv_mean_ratio
     - driver pair collector current at the drive start, and its mean over the last 10 cycles over that
   * - icc_lo_ma, vbo_b_lo_v
     - low range only, mean supply current and segment B base bias over the last 10 cycles
   * - pout_drift_db, pdc_drift_db
     - the settling comparison
   * - range_step_db, pdc_ratio
     - range bench only, high range over low range output power, and low range over high range DC power

The enable bench has no undriven level before its drive, so it prints neither the driver ratio nor the
excursions.

Two traps of the deck language
------------------------------

``reset`` after ``alterparam`` drops the vectors named by ``save`` commands inside the control block, and the zcm
deck's second run then had no vector vcc. Lines of ``.save`` survive a reset, so every deck saves with them.

The last ``.param`` of a name wins. The fixture holds the defaults (lfeed, vstart, tsupply, hi_level, istart, ton),
the sign-off command appends the corner's values and a row's ``at`` after the deck, and each deck sets its own
values after its includes, never before them.

First cut
---------

The first-cut schematics at tt, with vco_a taken as vco and the tail terms of the driver stack tied to ground
(the first cut has no tail device), from ``signoff sim signoff/pa.toml BENCH --corner tt --samples 0``:

.. list-table::
   :header-rows: 1

   * - Bench
     - Pout (dBm)
     - Pdc (mW)
     - Peak Vce (V)
     - Pout drift (dB)
     - cm_ratio
     - excursion_mv
     - stack_headroom_v
   * - lsig_hi
     - 17.19
     - 181.2
     - 4.39
     - +0.270
     - 0.0076
     - 103.3
     - -0.30
   * - lsig_lo
     - 14.89
     - 142.5
     - 3.34
     - -0.035
     - 0.0088
     - 97.1
     - -0.32

The rows of lsig_hi at the band edges and feed ends, and the range bench, on the same schematics at tt:

.. list-table::
   :header-rows: 1

   * - Run
     - Pout (dBm)
     - Peak Vce (V)
     - Settled
   * - 6 GHz
     - 17.68
     - 4.90
     - no (DC power -0.064 dB)
   * - 12 GHz
     - 14.80
     - 4.10
     - yes
   * - no feed inductance
     - 16.78
     - 5.38
     - no (+0.193 dB)
   * - 0.5 nH of feed
     - 17.23
     - 4.41
     - no (+0.276 dB)

The range bench gave a step of 2.30 dB and a low-range DC power of 0.786 of the high range's, against the 4 dB
and 0.6 of its rows. It reproduces lsig_hi and lsig_lo to the last digit, as it should.

Started at full drive, the first cut's output stage reaches 4.39 V of collector-emitter voltage at tt 0.41 ns into
the run, against 2.61 V from 3 ns on, and its output power still moves by +0.27 dB over the last 16.5 ns. Its 18k
base ballast self-biases with a time constant of about 12 ns. vcd moves by 103 mV under drive, and the driver pair's
base-collector junction is forward-biased by up to 0.70 V. With a stiff supply the peak rises to 5.38 V. These are
the first cut's faults that the design review lists for the output bias, the cascode references, the driver stack,
the centre-tap termination and the range switch.

The enable bench showed the first cut still off 25 ns after iref was stepped on (1.9 mW of DC power), and the bias
bench with iref stepped on at 1 ns (``--at istart=0``) drew 1.07 mA at 35 to 40 ns, still rising. Powerup likewise
found the bias not yet up when the drive started at 40 ns. With the drive moved to 120 ns (``--at tdrive=120e-9
--at tstop=145e-9``) powerup gave 17.19 dBm, 4.10 V and +0.34 dB of drift.
