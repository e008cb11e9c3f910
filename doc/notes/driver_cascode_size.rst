Driver cascode size
===================

With the pair switched by the +5 dBm drive, each cascode carries a current that swings from zero to the whole
tail. At 12 GHz and ss_hot a short driven run of the whole amplifier (plain deck, 3 ns, schematic) read 4.44 mA
of fundamental at the pair's collectors but only 3.79 mA at the cascodes' collectors, against 4.53 mA at 6 GHz.
The inter-stage network saw the same transimpedance at both frequencies, so the 16% loss was the cascode's own.

At low current the cascode's emitter input is set by its junction capacitance rather than its transconductance,
and with ten emitters a device spends much of each cycle there. At half the size (Nx=5) the device runs at twice
the density. The same run gave 3.97 mA at the collectors and 0.36 dB more output power at 12 GHz and ss_hot, and
three emitters gave 4.07 mA. Five emitters were kept, because the smaller cascode raises its Vbe and with it the
pair's forward base-collector voltage.
