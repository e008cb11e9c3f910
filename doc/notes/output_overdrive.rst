Output stage overdriven at +5 dBm
=================================

The first whole-amplifier transient at tt (``signoff sim signoff/pa.toml lsig_hi --corner tt``, schematic)
gave 21 dBm out, 431 mW of DC power and a peak Vce of 4.7 V. The small-signal gain was 25 dB.

The output stage reaches 16.5 dBm with about 0.1 V peak at each base, while the driver and inter-stage network
deliver about 0.44 V there at the +5 dBm drive. With the collector swing no longer limited by the load line,
the current pulses grew, the second harmonic at the collectors added to the fundamental, and the collector
peaked near 5 V. Lowering the inter-stage transimpedance or the driver current would have cut the small-signal
gain by the same 12 dB, far below the specification's 15 dB.

The output stage's ballast resistors are now 3k (segment A) and 4.5k (segment B) a side, 18k per Nx=10
device, and the bias block's replicas copy them. The base current that the devices rectify under drive drops
across the ballast and pulls the bias toward class C, so the stage limits its own current while the
small-signal gain stays near 24 dB. The same run then settled near 17.5 dBm and 200 mW with a steady peak Vce
of 2.6 V.

The limit acts only once the coupling caps have charged through the ballast, a time constant of about 12 ns.
Until then the drive meets the full small-signal gain. With a 5 ns envelope ramp the collectors overshot to a
peak Vce of 4.1 V at tt in the first few ns. The lsig and powerup benches now ramp the envelope over 15 ns. With that ramp and the
later changes the peak at tt is 2.86 V (``signoff run signoff/pa.toml``, lsig_hi at tt, schematic). At ff_cold
the collectors still overshoot to 5.5 V during the ramp, so a faster envelope, or the fast corner, remains a
hazard for the cascodes.

The self-bias has since been replaced by beta-helper bias with a bias time constant under 1 ns, and the drive
is bounded by the driver's tail (see Output stage bias and cascode reference, and Drive window of the output
stage). The driven benches now start with the drive present from the first cycle.
