Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation against the kit's model
cards. Each finding below held for the plan. The table gives the failing case, its severity, what was done,
and the run or test that covers it now. Runs are rows of ``signoff/pa.toml`` unless a test file is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A driver without degeneration rectifies the 0.39 V peak that each base sees at +5 dBm. Its mean current
       reaches two to four times the budget and DC power about 260 mW at tt.
     - high
     - 15 ohm rppd emitter resistors in the driver. The inter-stage network was retuned for the lost gain.
     - ``drv_ratio`` (lsig_hi, driver mean over quiescent current, at most 1.5) at every corner, pdc_hi, pae_hi
   * - 2
     - Grounding vbo_b, the emitter of segment B's beta helper, starves the reference HBT and sends the whole
       branch current through the helper's base. The helper then draws tens of mA and heats.
     - high
     - The low range cuts segment B's PMOS feed and pulls the helper's base low. vbo_b is held by a weak
       pull-down only.
     - ``vbo_b_lo`` (lsig_lo, at most 0.1 V) and the printed low-range supply current, sp_lo, lsig_lo
   * - 3
     - A grounded vco_b leaves segment B's cascode with its emitter near 0 V, so it carries the whole collector
       swing. At ff_cold the low-range peak Vce passes 3.5 V.
     - medium
     - vco_b stays at its reference in both ranges.
     - vce_peak_lo at every corner
   * - 4
     - A 55 to 70 ohm differential load does not fit a 1.9 V supply with a 0.6 to 0.7 V cascode knee, and
       psat_hi and pae_hi fail at the slow corners.
     - high
     - The balun presents 44 to 47 ohm differential from 6 to 12 GHz with the collector capacitance resonated.
     - psat_hi and pae_hi at ss_hot and ss_cold, vce_peak_hi at ff_cold
   * - 5
     - Gain falls by 3 to 4 dB from tt to ss_hot (lower gm at 85 C, both bandpass networks 5% low), more than
       the 2 dB allowed.
     - high
     - The in-band gain at tt is set well above 20 dB. No PTAT part was added to the bias yet.
     - gain_hi at every corner
   * - 6
     - With symmetric netlists and an ideal balun, mu_cm cannot see a common-mode loop inside the output stage.
     - high
     - The transformer model carries interwinding and winding-to-ground capacitance, every RF decap is a
       cap_rfcmim with an estimated return inductance, and a kick bench checks the ring-down.
     - ``kick_hi``, ``kick_lo`` at every corner, mu_cm_hi, mu_cm_lo
   * - 7
     - A settling test between two adjacent 10-cycle windows passes a run still 0.27 dB from its final value,
       and DC power is never tested.
     - medium
     - Each driven run lasts 31 ns after the drive starts. Output and DC power of the last 10 cycles are
       compared with the 10 cycles that end 16.5 ns earlier, and a drift over 0.05 dB fails the run.
     - lsig and powerup posts, ``tests/test_transient.py`` (drifting output and drifting supply current)
   * - 8
     - 40 points a decade can step over a stability dip 2.4% wide, reading 1.11 where the true mu is 0.95.
     - medium
     - 200 points a decade, 400 above 15 GHz, and every local minimum of mu is refined on a finer grid of
       interpolated S-parameters.
     - sp posts, ``tests/test_sparams.py`` (narrow dip)
   * - 9
     - Seventeen long transients and a slow model bench do not fit 30 minutes of CI on 8 cores.
     - medium
     - lsig runs start from the operating point. .ci/run prints the CPU time of the sign-off. The 1.5 CPU
       minute target for an lsig run is not met yet (see the pending list).
     - the CI log
   * - 10
     - With no feed impedance on vcc the centre taps are ideal RF grounds, so poor decoupling, supply ringing
       and rail coupling between stages never show.
     - high
     - Every bench feeds vcc through 0.3 nH and 0.2 ohm, and the kicks act on the macro side of that feed.
       The ports table states the feed that the macro tolerates. The first kick run found a common-mode loop
       through the shared centre taps, which a 3 ohm feed to the inter-stage tap now breaks.
     - ``kick_hi``, ``kick_lo``, the sp and lsig benches
   * - 11
     - Once pa_output is drawn and extracted, its cascode base decaps return to gnd with no inductance, so the
       extracted runs lose the base inductance that can make the cascode unstable.
     - high
     - Not built yet. The drawn pa_output must bring its decap returns out on a separate pin, and the top
       level must return that pin through the estimated inductance.
     - the pending row of the pa_output layout
   * - 12
     - A classic beta helper on the driver branch, once the emitter drop is copied, leaves the PMOS feed 0.02 V
       or less at 1.9 V and -40 C, and the driver current collapses at ss_cold.
     - high
     - The driver's helper is folded. Its emitter is grounded and its collector current returns to vbd through
       a PMOS mirror, with the loop compensated. The feed keeps 0.47 V or more at every corner in the bias bench.
     - ``bias_headroom_drv`` (bias bench, at least 0.15 V) at every corner
