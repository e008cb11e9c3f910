Transient step control
======================

The driven transients run with ``reltol=1e-4``, ``method=trap`` and ``trtol=30``. trtol scales the truncation
error that a step may carry before it is rejected. At the default of 7 a 25 ns lsig run takes about 1460 steps a
ns, 27% of them rejected, far more than the 2 ps maximum step asks for. At 30 it takes 40% fewer steps and
Newton iterations, and the driven figures move by at most 0.01 dB and 5 mV at 9 GHz, tt and ff_cold (below).
That bound does not hold near the lower band edge at ff_cold, where the cascodes saturate at the collectors'
troughs (section Near the lower band edge), and the row vce_peak_6g1_tight runs its own bench at trtol 0.1.

Failure that led to it
----------------------

The sign-off of pa.toml tallied 48.8, 41.9, 32.1, 50.7 and 53.1 CPU minutes on fresh clones, against 45, and
enable, powerup and range each took more than the 1.5 CPU minutes that a driven run is allowed. A 3 ns run of
the lsig_hi deck with a second copy of every hv MOS of the bias block cost no more, within the machine's noise,
than the circuit as it is, so the nine hv MOS left are no longer what sets the cost. The HBTs' charges set the step, and reltol has to
stay at 1e-4 (1e-3 moves the output power by about 0.2 dB).

Comparison
----------

The lsig_hi deck of the last sign-off run, rerun as plain ngspice with only trtol changed, four runs at once on
the 8-core machine (schematic, 25 ns):

.. list-table::
   :header-rows: 1

   * - Corner, trtol
     - Steps
     - Iterations
     - CPU (s)
     - Pout (dBm)
     - Pdc (mW)
     - Peak Vce (V)
   * - tt, 7
     - 36497
     - 128257
     - 86
     - 17.907
     - 196.02
     - 2.9286
   * - tt, 15
     - 29550
     - 107393
     - 79
     - 17.905
     - 196.02
     - 2.9288
   * - tt, 30
     - 21437
     - 80368
     - 55
     - 17.902
     - 196.00
     - 2.9278
   * - tt, 60
     - 13489
     - 54210
     - 42
     - 17.898
     - 195.97
     - 2.9249
   * - ff_cold, 7
     - 42276
     - 164489
     - 90
     - 19.209
     - 229.47
     - 3.3385
   * - ff_cold, 30
     - 23391
     - 103270
     - 61
     - 19.203
     - 229.34
     - 3.3339

At 60 the 2 ps maximum step sets nearly every step, and the peak Vce reads 4 mV low because the waveform's
peak falls between samples. 30 keeps the error control in charge of the step. Between trtol 7 and 30 the cm ratio
and the drift figures of the same runs did not move beyond their last digit, and the stack headroom and the vco
and vcd excursion moved by at most 1.2 mV.

Runs still over budget
----------------------

With trtol 30 the sign-off of pa.toml tallied 35.4 CPU minutes on a fresh clone (``.ci/run``, quiet machine).
Each bench's deck from that run, rerun as plain ngspice four at a time, took the CPU below (schematic):

=======================  ==========  ========================================
Bench                    Corner      CPU (s)
=======================  ==========  ========================================
lsig_hi                  tt          60 to 63
lsig_lo                  tt          65 to 68
powerup                  tt          73 to 74
enable                   tt          86
range                    tt          121 for its two transients
kick_hi, kick_lo         tt          21, 20
bias, zcm                tt          6.4, 3.7
sp_hi, sp_lo             tt          1.8, 3.4
enable                   ff_cold     103
lsig_hi at 12 GHz        ff_cold     101
=======================  ==========  ========================================

Two transients stay over the 1.5 CPU minutes that a driven run is allowed. The enable run lasts 40 ns because
of the bias block's thermal tail (see Bias at enable), and at 12 GHz a 25 ns run holds a third more cycles than
at 9 GHz. Attempts on these two runs:

1. The redesign of the bias block to nine hv MOS and 25 ns driven runs, which took an lsig run at tt from 3.3
   CPU minutes to about 1.
2. trtol 30, above.
3. trtol 45 and 60 on the same two decks: the 12 GHz run took 88 and 79 s and the enable run 93 s at 45, with
   the output power 0.004 and 0.011 dB lower. The enable run stays over budget, so trtol stays at 30.

On the extracted netlists
-------------------------

With the output stage and the bias block drawn and the inter-stage network and balun retuned for them, the
sign-off of pa.toml tallied 40.4 CPU minutes (``.ci/run`` on a fresh clone). The decks of that run, rerun as plain
ngspice four at a time, took 85 s for enable at ff_cold, 81 s for lsig_hi at 12 GHz and ff_cold, 107 s for the two
transients of range at ff_cold (56 and 50 s of analysis), 60 s for powerup at ff_cold, 61 s for enable at ss_cold
52 s for lsig_hi at tt and for lsig_lo at ff_cold, and 46 s for the output bench of signoff/pa_output.toml at tt. Every driven transient is then under 1.5 CPU minutes, the
enable run with the least room.


With the behavioural model
--------------------------

The model bench added 16.5 CPU minutes over the four corners and the planted slip that it catches about 2.4 more,
and the sign-off of pa.toml tallied 59.0 CPU minutes, 65.2 for the whole CI (``.ci/run`` on a fresh clone at
8b4c0bf). The same machine was slower than the one of the runs above: the lsig_hi deck at tt took 58.6 s alone as
plain ngspice, against 62 s inside the sign-off, and the largest transients of that run took 114 s (enable at
ff_cold), 113 s (lsig_hi at 12 GHz, ff_cold) and 90 s (lsig_hi at 12 GHz ss_cold, powerup at ff_cold).

The driven decks and the model's drive points now solve with klu (``.option klu`` in benches/driven.inc and in the
model bench's decks). The lsig_hi deck at tt took 41.9 s alone against 58.6 s, and a whole ``signoff run
signoff/pa.toml --only spec`` with klu gave every row's figure at every corner within 0.1% of the run above
(137 figures compared; 39.3 CPU minutes against about 56 for the same checks). klu reports a singular matrix
where the first Newton attempt at the operating point fails, and gmin stepping then finds the operating point, as
it does with the default solver after its own failed first attempt. Every run of both sign-offs completed its
dynamic gmin stepping. The model bench therefore fails on a failed stepping rather than on the warning. The small-signal
decks keep the default solver: with klu the loops bench's operating points at ff_cold ended in that warning,
which the loops bench counts as a failure.

The next whole sign-off, with klu (``.ci/run`` on a fresh clone at 37a2847), tallied 49.8 CPU minutes for pa.toml
and 56.0 for the whole CI, against the 39.3 of the run above, which had no faults check and the shorter enable run.
The model bench took 139 to 215 s a corner. Its fit runs were then cut from seven levels of 10 ns to six of 8 ns,
which took 2.6 CPU minutes a corner at ff_cold and ss_cold (``signoff sim signoff/pa.toml model --corner
ff_cold,ss_cold``) against 3.6 and 2.8, with the model 0.20 dB from the transistors at ff_cold against 0.14.
Three transients of that sign-off still took more than 1.5 CPU minutes: enable at ff_cold (105 s), enable at
ss_cold over 50 ns (101 s) and lsig_hi at 12 GHz and ff_cold (95 s). Across the runs of this note the same decks
varied by up to 15% in CPU time on the same machine.

With the shorter fit runs the whole sign-off (``.ci/run`` on a fresh clone at da4a3b0) tallied 40.5 CPU minutes
for pa.toml, 1.2 for pa_bias.toml and 5.2 for pa_output.toml, 46.9 in all. The model bench took 100 to 150 s a
corner, and the largest driven transients took 78 s (enable over 50 ns at ss_cold), 77 s (enable at ff_cold), 76
s (powerup at ff_cold) and 73 s (lsig_hi at 12 GHz and ff_cold), every one under 1.5 CPU minutes. The spread
between this run and the one before, 25% on the same decks, is the machine's, so the enable runs keep little
room in a slow run.

The next whole sign-off, on the same circuits and benches (``.ci/run`` at b736997), gave every row the same figure
and tallied 43.8, 0.9 and 4.7 CPU minutes, 49.4 in all, with the model bench at 100 to 159 s a corner. Its largest
transients took 95 s (lsig_hi at 12 GHz and ff_cold), 94 s (enable over 50 ns at ss_cold) and 90 s (enable at
ff_cold), so the budget of a driven transient is not held in every run, and signoff/pending lists it.


Near the lower band edge
------------------------

At ff_cold from about 6.05 GHz up the amplifier has two driven states, and the saturated junctions' charge moves
within a small part of each cycle (design note Output step near the lower band edge at ff_cold). There the
tolerance moves the figures well beyond the bound above. lsig_hi at 6.1 GHz with no feed, as plain ngspice with
only trtol changed (extracted output stage and bias, 25 ns, on a drawing of the bias block whose base bars ended
0.01 um nearer the emitter straps, design note DRC of the drawn bias block): 3.4669 V and 19.38 dBm at trtol 30,
3.5443 V and 19.70 dBm at 1, 3.5566 V and 19.71 dBm at 0.3, 3.5655 V and 19.62 dBm at 0.1. At 0.05 and 0.033 the
output had not stepped up within 25 ns, and the peaks read 3.4713 and 3.3794 V. The same runs took 29, 104, 143,
234, 659 and 948 s of CPU, two to six runs at once on the 8-core machine. The bench lsig_hi_tight sets trtol 0.1
in its deck and runs 8 ns, 126 s of analysis alone in ``signoff sim`` at ff_cold on the present drawing. Its
figure is not converged in the tolerance, since no tolerance from 0.3 to 0.033 gives the same state at that
point.
