Ripple rectified at the vco multiplier
======================================

With the vco multiplier's upper resistor raised from 3k to 4.6k (design note Inside the band), bias_excursion_hi
read 27.5 mV at ff_cold and 9 GHz against at most 20 mV (``signoff run signoff/pa.toml`` on a copy, extracted
output stage and bias). vco's one-cycle mean sat 26 mV below its idle level for the whole run, not only after the
burst's start.

Cause: at 1.41 V the cascode bases sit higher above the collectors' troughs, so the CB devices saturate harder
there and draw base current in sharp pulses once a cycle. That puts a large ripple on vco. Through the divider it
reaches the base of the multiplier's shunt HBT, whose exponential rectifies it, so the shunt sinks more on the mean
and pulls vco down. In 10 ns scratch runs an ideal 1 nF on vco took the shift to 2 mV, and a larger standing
current in the shunt (its feed at 200 and 157 ohm in place of 270) did not move it.

Fix: a MIM capacitor from the multiplier's base to ground rolls the ripple off there. The shifts below come from 10
ns scratch runs at 9 GHz, the kicks from ``signoff sim signoff/pa.toml kick_hi`` on a copy whose extracted bias
netlist had an ideal capacitor added:

==========  =============  ============  ==========================================
Base cap    ff_cold (mV)   ss_hot (mV)   kick_hi at ff_cold (``signoff sim``)
==========  =============  ============  ==========================================
none        27.7           not run       -46.7 dB
0.15 pF     17.5           13.1          -27.4 dB
0.25 pF     16.8           13.9          -18.6 dB
0.5 pF      16.6           18.5          -9.2 dB
2 pF        46.1           not run       not run
==========  =============  ============  ==========================================

A larger cap slows the vco loop, so a kick rings down more slowly and the burst's start pulls vco further. 0.15 pF
(10 um square) was drawn first, with 17.9 mV at ff_cold, kick_hi -35.4 dB and a loop margin of 49.9 degrees. The
divider has since been halved (design note Peak collector-emitter voltage at the lower band edge), and the drawn cap
is 0.3 pF (12.5 by 16 um), which keeps the corner near 340 MHz. ``signoff run signoff/pa.toml`` gives 16.5 mV at
ss_hot, kick_hi -34.9 dB and a loop margin of 56.3 degrees.
