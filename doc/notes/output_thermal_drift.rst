Output power drift from self-heating
====================================

lsig_hi at tt drifted by +0.055 dB between the ten cycles ending at 8.5 ns and those ending at 25 ns
(``signoff sim signoff/pa.toml lsig_hi --corner tt``, schematic), over the 0.05 dB settling bound. The
thermal time constant of an Nx=10 npn13G2 is about 5.5 ns, so a run of 25 ns still sees about a fifth of a
thermal step in that comparison.

To find what drifts, the same run was repeated with self-heating switched off (``selft=0`` on the instances) in
one block at a time, in scratch copies of the tree of the time with the new mirror density (lsig_hi, tt,
schematic):

=====================================  ==========  =============
Self-heating off in                    Pout (dBm)  Drift (dB)
=====================================  ==========  =============
nothing                                17.69       +0.044
output stage                           17.50       +0.019
output bias references and helpers     17.85       +0.058
driver and its bias                    17.82       +0.068
everything                             18.05       +0.018
=====================================  ==========  =============

The output stage heats under drive at a fixed base bias, so its current and its power rise. The references and
the driver heat the other way and take part of it back. With no self-heating at all, 0.018 dB remained, and the
driver's base bias vbd was still falling by about 0.2 mV a ns at 25 ns, a slow settling in the driver's bias.

With the driver's present bias that slow part is gone. On that tree lsig_hi drifts by 0.029 dB at tt, 0.019 dB
at ss_hot, 0.026 dB at ss_cold and 0.014 dB at ff_cold, and by 0.005 dB at tt with the output stage's
self-heating off (``signoff sim``, 9 GHz, 0.3 nH, schematic). The output stage's own heating is therefore about
0.024 dB of the 0.029 dB at tt.

Thermal tracking of the reference cannot act here: the reference sits beside the array but carries a fixed
current, so it does not heat with the drive, and the simulation has no thermal coupling between devices. An
emitter ballast large enough to halve the array's thermal gain (about 6 ohm a device, an Ic Re near Vt at the
driven mean current) would cost about 2.6 dB of small-signal gain, so none is used. If a corner needs more
margin, a 30 ns run (the same windows, the early one ending at 13.5 ns) would leave about 40% of the
present drift.

Longer runs where it binds
--------------------------

With vco raised and the tail's half of rsil (design note Inside the band) the common-emitter devices dissipate
more and the cold corners drive harder. Off the saturated plateau the drift then passed the bound in two places
(10 ns and 25 ns scratch runs of the whole amplifier, extracted output stage and bias): 0.08 to 0.10 dB at 6 GHz
at ff_cold, on the band's lower skirt, and 0.052 dB in the low range at ff_cold (``signoff run signoff/pa.toml``
on a copy). Those runs are longer, with the same windows 16.5 ns apart: the rows at 6 GHz at ff_cold (pout_6g,
vce_peak_6g) run 35 ns, where the same scratch run drifts 0.015 dB, and the lsig_lo and range benches run 30 ns. The
enable run from an open pin at ff, 85 C and 6 GHz (row enable_vce_peak_hot) drifted -0.063 dB over the last 16.5 ns
of 45 ns once vco was raised hot, since the whole amplifier warms from cold after enable, and it runs 50 ns (design
note Peak collector-emitter voltage at the lower band edge). The settling bound itself is unchanged.

