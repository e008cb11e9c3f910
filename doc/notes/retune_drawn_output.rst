Matching networks around the drawn output stage
===============================================

The inter-stage network and the balun were first tuned on the schematic of the output stage, whose only
capacitance at the bases and collectors was that of its HBTs. The extracted netlist of the drawn output stage
adds its wiring: about 140 fF from each collector to ground and 30 fF between the collectors, 70 to 100 fF on
each base node and 80 to 130 fF on each CE collector node. The driver, the inter-stage network and the balun
are still schematics.

Failure
-------

With the networks as tuned on the schematic, the whole amplifier on the extracted netlists of the output stage
and its bias missed the gain and the 12 GHz output power, and kept 0.5 dB at 6 GHz (``signoff sim
signoff/pa.toml lsig_hi sp_hi --corner ss_cold,ff_cold,ss_hot --samples 0``). The schematic column is from
``make own-corners`` and, for the gain, sp_hi at ss_hot, both with the schematic output stage and bias.

==========================================  =========  ==================  ==================
Row                                         Corner     Extracted           Schematic
==========================================  =========  ==================  ==================
Small-signal gain, 6 to 12 GHz              ss_hot     13.7 dB             16.4 dB
Output power at 12 GHz                      ss_cold    10.1 dBm            14.0 dBm
Output power at 12 GHz                      ss_hot     11.5 dBm            14.7 dBm
Output power at 6 GHz                       ss_cold    14.5 dBm            14.9 dBm
==========================================  =========  ==================  ==================

The gain peaked near 10 GHz and fell by 4.5 dB to 12 GHz at ss_hot. A small-signal .ac run of the whole
amplifier at ss_hot (scratch deck, once with the extracted and once with the schematic output stage and bias)
put the loss at 12 GHz in both networks: the base swing for a given input fell by 2.4 dB, and the collector
swing by a further 1.1 dB. The wiring at the bases adds about 0.2 pF a side to the output stage's input, which
pulls the resonance of the inter-stage output coils down. The 0.1 pF of differential wiring at the collectors
adds to the 270 fF that the balun placed across its primary, which pulls its first resonator down.

Fix
---

Both networks were retuned for the drawn output stage. The values were found with sp_hi runs at ss_hot,
ss_cold and ff_cold and short driven runs at the band edges, in scratch decks of the whole amplifier on the
extracted netlists.

==========================  ===========  ===========  ====================================================
Element                     Before       After        Reason
==========================  ===========  ===========  ====================================================
Inter-stage output coils    0.52 nH      0.36 nH      resonate with the larger input capacitance
Inter-stage series caps     0.36 pF      0.53 pF      tighter coupling holds 6 GHz at ff_cold
Inter-stage feed coils      0.8 nH       0.7 nH       lifts the upper edge
Inter-stage loading rppd    178 ohm      222 ohm      less loading gives back the 12 GHz gain
Balun primary, lp           0.656 nH     0.558 nH     smaller windings at the same ratio raise the upper
Balun secondary, ls         1.046 nH     0.889 nH     edge and lower the windings' common-mode inductance
Balun trap caps, each       540 fF       360 fF       180 fF across the primary beside the wiring
Balun trap coil             58 pH        80 pH        holds the common-mode trap near 21 GHz
==========================  ===========  ===========  ====================================================

With trap caps of 0.27 pF and the windings unchanged, the collectors' common mode peaked above 6.5 ohm a side
at ss_cold between the tap and trap resonances, for every trap coil tried from 58 to 140 pH (zcm bench in a
scratch deck). Smaller windings lower the common-mode inductance at the tap, and with them the trap caps can
be 360 fF and the common mode stays under 5 ohm. The feed coil moves the 6 GHz and 12 GHz edges in opposite
directions. A 238 ohm loading gave 0.2 dB more at 12 GHz at ss_cold but 198.7 mW of DC power at tt, so 222 ohm
is used.

Results
-------

Extracted netlists of the output stage and its bias, schematic driver, inter-stage and balun. The driven rows
are at the +5 dBm drive.

==============================  =========  ===========  ===============  ====================================
Row                             Corner     Value        Limit            Command
==============================  =========  ===========  ===============  ====================================
gain_hi                         ss_hot     15.48 dB     at least 15      sp_hi at four corners
s11_hi                          ff_cold    -10.34 dB    at most -8       sp_hi at four corners
mu_dd_hi, mu_cm_hi              ss_cold    1.026        at least 1       sp_hi at four corners
mu_dd_lo, mu_cm_lo              every      1.067        at least 1       sp_lo at four corners
psat_hi                         ss_cold    15.79 dBm    at least 14      lsig_hi at four corners
pae_hi                          ss_cold    24.2 %       at least 15      lsig_hi at four corners
pout_6g                         ff_cold    15.22 dBm    at least 14      lsig_hi at four corners
pout_6g                         ss_cold    15.29 dBm    at least 14      lsig_hi at four corners
pout_12g                        ss_cold    14.80 dBm    at least 14      lsig_hi at four corners
pout_12g                        ss_hot     15.61 dBm    at least 14      lsig_hi at four corners
vce_peak_hi                     ff_cold    3.21 V       at most 3.5      lsig_hi at four corners
vce_peak_6g                     ff_cold    3.07 V       at most 3.5      lsig_hi at four corners
vce_peak_12g                    ff_cold    3.16 V       at most 3.5      lsig_hi at four corners
vce_peak_feed_0                 ff_cold    3.20 V       at most 3.5      lsig_hi at four corners
vce_peak_feed_05                ff_cold    3.22 V       at most 3.5      lsig_hi at four corners
pdc_hi                          tt         196.6 mW     at most 200      lsig_hi at four corners
stack_headroom                  ss_hot     0.113 V      at least 0.1     lsig_hi at four corners
zcm_max                         ss_cold    4.54 ohm     at most 5        zcm at four corners
supply_resonance                ss_hot     0.68 GHz     at most 6        zcm at four corners
supply_q                        ss_hot     0.51         at most 2        zcm at four corners
psat_lo                         ss_cold    8.85 dBm     at least 8       lsig_lo at four corners
vce_peak_lo                     ff_cold    2.42 V       at most 3.5      lsig_lo at four corners
range_step                      ff_cold    7.04 dB      at least 4       range at four corners
kick_hi                         ff_cold    -46.7 dB     at most -6       kick_hi at four corners
kick_lo                         ff_cold    -46.8 dB     at most -6       kick_lo at four corners
powerup                         ss_cold    15.79 dBm    at least 14      powerup at tt, ss_cold, ff_cold
==============================  =========  ===========  ===============  ====================================

Each command is ``signoff sim signoff/pa.toml BENCH --corner tt,ss_hot,ss_cold,ff_cold --samples 0`` (powerup
at three corners). The corner given is the row's own corner where it has one, and otherwise the worst of those
run. The mismatch row was not run, and the enable rows gave no value at any corner because the output power
was still drifting, as before the retune.

The small-signal gain now has its least value near 7 GHz and its peak near 11 GHz, 5 dB higher at ss_hot, so
the 3 dB edges measured from that peak are at 8.9 to 9.3 GHz and 12.0 to 13.5 GHz, and the stretch rows on the
band edges are missed by more than before. The notes on the inter-stage band edges and on the balun's
second-harmonic termination give the element values of the schematic tuning.

The least phase margin of the bias loops is 43.1 degrees at ff_cold (``signoff sim signoff/pa.toml loops
--corner tt,ss_cold,ff_cold --samples 0``), in the segment A helper loop. The same loop gave 43.7 degrees at
ff_cold with the schematic tuning of both networks on the same extracted netlists (rfmeas.loops in a scratch
folder), so the miss comes with the extracted bias and the retune costs 0.7 degrees of it.

Crossings
---------

``make crossings`` on the retuned networks (doc/crossings.md) found the high range's mu at 0.992 at 11.2 GHz at
ff_cold_slow_passives (ff at -40 C with the slow passives), for both input modes, where the locked mu rows ask for
1. The four corners of the sign-off keep it at 1.026 or more. The case is listed in signoff/pending.

A first attempt loaded the inter-stage with 200 ohm in place of 222 (rppd, l = 2.8 um). The sp_hi runs at the
four crossings then gave mu of at least 1.004, and sp_hi, sp_lo, lsig_hi and lsig_lo at tt and ss_cold met their
rows (gain_hi 15.39 dB at ss_hot, 14.48 dBm at 12 GHz at ss_cold). The whole sign-off of that circuit (``.ci/run``
on a fresh clone) then failed at ff_cold: the lsig_hi, range and enable runs there did not settle, with the output
power still rising by 0.057 dB over the settling window. The loading went back to 222 ohm.

Two more attempts were run as sp_hi at the crossing (``signoff sim crossings/pa_crossings.toml sp_hi --corner
ff_cold_slow_passives``) and sp_hi and lsig_hi at the sign-off's corners, each on a scratch change that was then
undone:

=====================================================  ==============  =============================================
Change                                                 mu at the       Sign-off rows
                                                       crossing
=====================================================  ==============  =============================================
none (222 ohm loading)                                 0.992           all met
inter-stage loading 211 ohm                            0.998           not run
driver cascode damping 40 or 60 ohm in place of 20     0.991, 0.990    gain_hi 15.50, 15.51 dB at ss_hot
balun output coil 1.45 nH in place of 1.65             1.000           gain_hi 15.26 dB at ss_hot
balun series cap 340 fF in place of 397                0.996           gain_hi 16.38 dB at ss_hot
balun series cap 290 fF and output coil 1.3 nH         1.014           gain_hi 16.88 dB, mu 1.043 at ss_cold, but
                                                                       the 6 GHz run at ff_cold unsettled (+0.053
                                                                       dB), 14.19 dBm at 12 GHz at ss_cold and 3.33
                                                                       V of peak Vce at ff_cold
=====================================================  ==============  =============================================

Every change that lifts mu at the crossing above 1 also leaves a run at ff_cold that has not settled to 0.05 dB
within 25 ns, where the circuit as it stands settles to 0.036 dB at 9 GHz and 0.046 dB at 12 GHz. The fast cold
runs have little settling margin, and the case stays open with its best figure, 1.014.

The inter-stage network and the balun's output section were retuned again for the band's interior (design note
Inside the band). The table above holds the values of this retune.
