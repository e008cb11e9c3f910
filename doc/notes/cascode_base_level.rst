Output power creeping after the drive settles
=============================================

With the cascode bases of the output stage at 1.30 V, lsig_hi at tt never settled. Output power rose 0.12 dB
and DC power 1.5% over the last 16.5 ns of a 45 ns run, so the post refused it. vco_a fell from 1.30 to 1.16 V
when the drive came up and then crept back over tens of ns.

The collectors swing down to about 0.35 V at the troughs. With the bases at 1.30 V the cascodes were driven
hard into saturation there, and the base current that they drew pulled the vco regulators off their level.
The regulators' error amplifiers slew their 3 pF Miller capacitors with 20 uA, so they recovered slowly, and
the output stage followed. A regulator with four times the tail current and three times the source device made
it worse (18.0 dBm, 239 mW and a peak Vce of 3.9 V at tt).

The vco reference was then set to 1.15 V at tt, by the divider ratio of both regulators. The cascodes saturate less
at the troughs, and the same 45 ns run settled to 0.05 dB with 16.9 dBm, 177 mW and 25.5% PAE (schematic,
scratch copy of the lsig_hi deck at tt).

The Vbe multiplier that now sets vco holds it at 1.39 V at tt (1.65 Vbe at 27 C, operating point of the whole
amplifier, extracted output stage and bias). It was raised from 1.18 V to bring the cascodes' peak collector-emitter
voltage under 3.5 V inside the band at ff_cold (design note Inside the band), and part of its upper resistor is rsil,
so that it holds the same peak near the lower band edge at 85 C (design note Peak collector-emitter voltage at the
lower band edge). The cascodes saturate harder at the troughs there. The ripple that this puts on vco, and the
common-emitter devices' larger self-heating, are recorded in those notes.

