DRC of the drawn bias block
===========================

The first drawing of the bias block failed the kit's deck (``signoff run signoff/pa_bias.toml --only
drc,lvs,pex``) on three rules, in the run where LVS refused the schematic's wire loads. The base and collector
stubs of every HBT ran 0.15 um past their Via1, towards the emitter plate. The off-grid shapes (Metal1, Metal2 and
Via1) were the drain bar of the 72 um feed. The second run reported no error and matched.

========  =====  ============================================================  =============================
Rule      Count  Cause                                                         Fix
========  =====  ============================================================  =============================
M2.b      25     HBT base and collector stubs 0.205 um from the emitter plate  Stubs end at the strip's edge
V4.b      7      Via4 pair under each MIM's bottom plate 0.21 um apart         Pair 0.23 um apart
Off grid  54     Drain bar at half of a 10.285 um finger                       Bar on the 5 nm grid
========  =====  ============================================================  =============================

After the floorplan was reworked for less wiring, the range switches' substrate tie stood beside the stub that
takes the replica resistor's top to gnd. Their Via2 were 0.2 um apart (V2.b) and, with the tie moved 0.5 um, their
Metal2 stubs 0.1 um (M2.b). Both are on gnd, so only the rule was at stake. The tie's stub is now 1.5 um in from the
switches' east end, and the deck reports no error.

Rule M2.e asks 0.24 um between Metal2 lines where one is wider than 0.39 um over a run of more than 1.0 um. The
base bar of each HBT drawn with three Via1 (sixteen devices, of Nx = 10 and Nx = 8) is 1.12 um wide and runs its
whole width beside the Metal2 strap that the npn13G2 PCell draws over the emitters, so the rule binds there. The
bar stops 0.03 um above its Via1, which leaves 0.245 um to the strap and 0.015 um of Metal2 around the cut, where
M2.c asks 0.005 um. The kit's deck, as the sign-off runs it, reports no M2.e error at 0.235 um in this place, so
the sign-off's DRC does not guard this rule here. A separation check of every Metal2 line wider than 0.39 um over
runs of more than 1.0 um, a KLayout script run by hand and not kept in the project, finds no space under 0.24 um
in either drawn block, and finds the sixteen bars when they end 0.01 um higher. ``signoff run
signoff/pa_bias.toml`` on this drawing reports no DRC error and an LVS match.
