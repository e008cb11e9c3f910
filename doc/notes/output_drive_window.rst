Drive window of the output stage
================================

The first output bench drove the bases from 25 ohm a side with a 0.12 nH shunt
coil and 0.9 V a side. The stage gave 21.4 dBm for 357 mW, and the cascode
devices reached 4.65 V.

The output stage is biased by voltage and has no emitter degeneration, so its
current grows with the base swing until high injection, and the collector swing
keeps growing after the bottom of the swing reaches the knee. With the swing
clipped at the knee, the top of the waveform rises to keep the mean at vcc, and
the third harmonic adds to it.

At a fixed base swing of 0.093 V peak the stage gives 14.0 dBm at ss_hot,
16.5 dBm at tt and 19.0 dBm at ff_cold, with a peak Vce of 2.14, 2.50 and
2.92 V. At ff_cold the peak Vce reaches 3.28 V with a base swing of 0.109 V and
3.76 V with 0.132 V, while ss_hot needs 0.106 V for 15.3 dBm. The bench now
drives 0.165 V a side through 25 ohm and a 0.3 nH coil. The output stage cannot
correct this itself. The base swing that the driver and inter-stage deliver at
the +5 dBm drive must stay near 0.10 to 0.11 V peak at every corner.
