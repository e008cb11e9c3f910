Common-mode oscillation through the supply at 6.8 GHz
=====================================================

The first driven runs of the output testbench with the beta-helper bias and the new balun tap (scratch copy of
``benches/output.sp`` at tt, 0.3 nH feed, schematic) gave 11.7 dBm for 224 mW at 3 mA of drive, with 10%
common mode at the collectors. Undriven, the collectors' common mode grew from the noise floor by a factor of
about 17 every 2 ns and settled into a 6.8 GHz oscillation of 4 V peak to peak.

The loop runs from the collectors' common-mode current through the balun tap into vcc, then through the
inter-stage network's centre tap and its coils to the output bases, whose common-mode transconductance is
above 1 S at idle. Feeding the inter-stage network from its own source stopped the growth, and holding
vbo_a and vbo_b with ideal sources slowed it. A Tian probe at the inter-stage network's vcc pin read a peak loop
gain of 2.2 near 6 GHz. At that time the tap decaps sat behind a 0.3 nH feed coil with a 14 ohm, 10 pF damper,
and vbo_a and vbo_b had no decap.

The feed coil is now 0.45 nH, the tap damper 5 ohm in series with 17 pF, and vbo_a and vbo_b each carry a
5 pF decap, which holds the bases' common mode down through the ballasts. With the inter-stage network of the
tree (10 ohm tap feed) the peak loop gain is 0.43 at tt and 0.54 at ff_cold with a 0.5 nH feed, and 0.26 or
less with 0.1 nH (same probe, schematic). The driven runs print the collectors' common mode over differential
at 9 GHz.
