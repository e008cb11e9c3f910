Output step near the lower band edge at ff_cold
===============================================

At ff_cold (2.1 V, -40 C) with no supply feed inductance, the peak collector-emitter voltage at 6.1 GHz is
3.5636 V against 3.5 V when the transient is solved at trtol 0.1 (``signoff sim signoff/pa.toml lsig_hi_tight
--corner ff_cold``, extracted output stage and bias). The output steps up about 2.3 ns into the burst and peaks at
2.9 ns. lsig_hi, at the sign-off's trtol 30, reads 3.4667 V and 19.39 dBm at the same point (``signoff sim
signoff/pa.toml lsig_hi --corner ff_cold --at f0=6.1e9 --at lfeed=0``). The row vce_peak_6g1_tight holds
it, and it is not met.

What the runs show
------------------

Scratch runs of the lsig_hi deck of ``signoff sim`` at ff_cold with no feed, extracted output stage and bias,
rerun as plain ngspice with only the named settings changed (peak collector-emitter voltage over the whole run).
They, the diagnosis runs and the attempts below ran on a drawing of the bias block whose base bars ended 0.01 um
nearer the emitter straps (design note DRC of the drawn bias block), on which the row's run read 3.5655 V:

============  =======  =====  =================================================================================
f0 (GHz)      trtol    ns     Peak (V), and what the output did
============  =======  =====  =================================================================================
6.1           30       25     3.4669, 19.38 dBm, the upper state
6.1           1        25     3.5443, 19.70 dBm, the upper state
6.1           0.3      25     3.5566, steps up at 2 ns, 19.71 dBm
6.1           0.1      25     3.5655, steps up at 2.6 ns (as in the 8 ns run), 19.62 dBm
6.1           0.05     25     3.4713, creeps up to 19.07 dBm and has not settled (+0.11 dB over the last 16.5 ns)
6.1           0.033    25     3.3794, creeps up to 18.63 dBm and has not settled (+0.21 dB)
6.06          0.3      30     3.5861, steps up at 15 ns
6.0, 6.03     0.3      30     3.0563, 3.1170, no step, 16.06 and 16.88 dBm
6.15 to 6.6   0.3      30     3.5259 (6.15), 3.5042 (6.2), 3.4646 (6.25), 3.4324 (6.3), 3.3297 (6.6)
============  =======  =====  =================================================================================

Above about 6.05 GHz the amplifier has two driven states at ff_cold. In the lower one the collectors' troughs
stay near 0.45 V and the output is about 17.6 dBm. In the upper one, about 19.7 dBm, the troughs reach 0.02 to
0.2 V. From 6.15 GHz up the upper state is the one that the burst settles in. At 6.06 to 6.1 GHz the output
creeps up in the lower state, and the tolerance decides when it steps: early at trtol 0.1 and looser, not within
25 ns at 0.05 and 0.033. The peak is largest in the step's first cycles. No tolerance from 0.3 down to 0.033
gives the same state at 6.1 GHz, so the row's bench uses 0.1. Its 8 ns run takes 126 s of analysis alone in
``signoff sim`` on the present drawing, and 0.033 took 224 s.

The bench moves the bias sink's pwl corner (ton, where the fixture switches iref, flat in this deck) past the run's
end. At trtol 0.1 on the present drawing, a restart at that breakpoint, 1 ns into the run, stops the solver at the
multiplier's saturated switch (q_sw) with a time step of 2.5e-24 s. The stops at 1 ns in attempts 1 and 2 below
fall at the same breakpoint. On the earlier drawing the deck without the breakpoint read 3.5763 V, against 3.5655 V
with it: like the tolerance, the step history moves the figure by about 10 mV.

Cause
-----

The CB devices saturate at the collectors' troughs, and their base-collector junctions pass current from vco
into the collectors. vco comes from a shunt regulator fed through 202 ohm, which can only sink. In the upper
state the load on vco is about 5 mA, more than the shunt's standing 3.4 to 3.8 mA at ff. The shunt lets go, and
vco falls from 1.44 to 1.28 V in mean, with dips to 0.8 V at the troughs, where its decaps return through the
20 pH dret strap. A lower vco lets the troughs go deeper before the CB junctions clamp them, which draws more
current out of vco. That loop sustains the upper state.

Diagnosis runs, at f0 = 6.06 GHz and trtol 0.3 unless named, each an ideal element added to the deck and none a
design change:

- vco held by an ideal 1.44 V source: 3.2222 V, no step (17.69 dBm). At 6.15, 6.3 and 6.6 GHz the same source
  gives 3.2944, 3.3019 and 3.1959 V in the upper state. At 6.15 GHz the source delivers about 5 mA in mean,
  with current pulses from -187 to +78 mA.
- the source behind 10 nH, so that it holds vco's mean only: 3.4833 V, with the step. At 6.1, 6.15 and 6.2 GHz
  it gives 3.4624, 3.4554 and 3.4399 V.
- an ideal 15 to 100 pF from vco to ground: 3.21 V, no step. 30 pF from vco to dret, through the strap, steps up
  and gives 3.4698 V.
- the dret strap shorted: 3.1905 V. At 10 and 5 pH 6.06 GHz stays below the step (3.2537 and 3.2130 V), and
  6.15 GHz still steps (3.5578 and 3.5240 V).

So vco has to hold both its mean, against about 5 mA drawn out of it, and its dips at the troughs.

Attempts
--------

Each on a copy of the extracted netlists, at the row's point and tolerance (6.1 GHz, trtol 0.1, 8 ns), unless
named:

1. A stiffer shunt: the feed from 202 to 120 ohm gave 3.5109 V, with vco 45 mV higher before the burst. At tt
   the feed's 0.61 V drop would then pass about 2 mA more, about 4 mW (worked from the operating point, not
   run), where pdc_hi stands at 198.75 mW against at most 200. At 100 ohm the transient solver stopped at the
   multiplier's saturated switch 1 ns into the run.
2. A higher vco: the multiplier's upper rppd from 6.15 to 7.5 um (vco 67 mV higher before the burst) gave
   3.5555 V. At 9 um (trtol 0.3) 6.06 GHz gave 3.5005 V and the 6.15 GHz run stopped at the saturated switch.
   With a 150 ohm feed as well the solver stopped there at 1 ns.
3. A source path into vco without a loop: a diode-connected hv PMOS from vcc to vco beside the feed, 20 and 60
   um wide, gave 3.5691 and 3.5794 V. At -40 C its threshold is above the 0.66 to 0.82 V across it, so it passes
   little current, and vco fell to 1.29 V as before. An hv PMOS from vcc to vco with its gate on the
   multiplier's base, 4 and 12 um wide, with the feed at 300 ohm, gave 3.5864 and 3.5862 V, with vco at 1.27 V.

4. A regulated source into vco: an hv PMOS pass device from vcc to vco, 400 to 600 um wide, whose gate a second
   npn pulls down as a small copy of the shunt (on the multiplier's base and emitter, into 3 to 5k from vcc) loses
   its current. With 0.5 to 1k under the second npn's emitter and 1.5 to 2k from the gate to vcc, vco recovered to
   1.41 to 1.46 V 3 ns into the burst and the last cycles peaked at 3.14 to 3.23 V, but the step's first cycles
   still gave 3.5953 and 3.5928 V, since the loop took about 1 ns to answer. With a 10 to 20 ns pole at the gate
   (2 pF across 5 and 10k), 3.5764 and 3.5709 V; with 3k at the gate and 0.1 pF across it the solver stopped at 1
   ns.

Outside these, the cascode base resistors halved (2 and 3 ohm) gave 3.4656 V in an 8 ns run that ended
inside the step, at 6 ns; 2 ohm let the array ring near 33 GHz (design note Cascode base ringing near 33 GHz at
ff_cold).

What a mend needs
-----------------

A vco reference that sources current: a PMOS pass device from vcc with a loop that holds vco, since vcc stands
only 0.5 to 0.7 V above vco and leaves no room for an npn or NMOS follower, and the kit's pnpMPA has a beta near
1. Attempt 4 shows that such a loop holds the settled cycles, and that it has to answer within a fraction of a
nanosecond, or be backed by charge on vco that does not return through the dret strap, to hold the step's first
cycles. It adds a loop to show stable at every corner and devices to the drawn bias block. It is not built, and
the row stands in signoff/pending with 3.5636 V.
