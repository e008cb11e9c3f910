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
