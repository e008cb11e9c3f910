Base swing at the band edges
============================

The inter-stage network is a capacitively coupled pair of resonators: the 0.8 nH collector feed coils with the
driver's output capacitance, the 0.51 pF series caps, and the 0.28 nH output shunt coils with the output stage's
input and 54 ohm of loading. The corners move its response in frequency: the MIM caps, the wire loads and the
HBT junctions are 10% to 17% larger at ss and smaller at ff, so the band sits about 5% lower at ss and 5% higher
at ff. The output stage needs the most base swing at 12 GHz at ss_hot and tolerates the least at ff_cold, so the
network is tuned to rise toward 12 GHz, and its steep lower skirt keeps 6 GHz low at ff.

Failure
-------

With 0.34 nH output coils, a tail that did not rise with temperature and ten-emitter cascodes, the whole
amplifier at ss_hot gave 93 mV of base swing and 11.7 dBm at 12 GHz against 108 mV and 16.2 dBm at 6 GHz
(``signoff sim signoff/pa.toml lsig_hi --corner ss_hot``, schematic), below the specification's 14 dBm at the
band edge. The band's 5% shift at ss put 12 GHz on the upper skirt, the cascodes lost 16% of the drive current
at 12 GHz (as set out in Driver cascode size), and the tail did not make up for the hot output stage (PTAT
driver tail).

With 0.28 nH the output node resonates with the output stage's input, which is about 0.9 pF a side under drive,
near 10 GHz, and the swing rises from 9 to 12 GHz at every corner. Short driven runs of the whole amplifier with
the other element values swept (plain deck, 3 ns, schematic) showed the series caps as the most sensitive
element: 0.46 pF instead of 0.51 pF raised the swing at 12 GHz at ss_hot by 5% and lowered it at 6 GHz by 8%. A
differential capacitance of 0.04 pF across the collectors, added to flatten the network, lowered the swing at 12
GHz at ss_hot by 20%, so none is used.

Results
-------

Base swing at segment A of the output stage (fundamental, peak) and output power over the last 10 cycles, from
``signoff sim`` with the lsig_hi bench and its band-edge runs (schematic, 0.3 nH feed); tt from the driver
bench:

=========  ===========  ===========  ============  ===========  ===========  ============
Corner     6 GHz (mV)   9 GHz (mV)   12 GHz (mV)   6 GHz (dBm)  9 GHz (dBm)  12 GHz (dBm)
=========  ===========  ===========  ============  ===========  ===========  ============
tt         99           99           114           not run      17.0         not run
ss_hot     144          122          128           18.0         16.0         14.5
ss_cold    not run      75           not run       not run      14.4         not run
ff_cold    55           84           94            13.2         19.2         18.5
=========  ===========  ===========  ============  ===========  ===========  ============

At ff_cold the swing at 6 GHz is 34% below that at 9 GHz, which holds the peak collector-emitter voltage at 6
GHz to 2.84 V, but the output power there is 13.2 dBm. The 14 dBm rows at the band edges are at ss_hot only.

Loading on the collector side
-----------------------------

With the bias of Bias at enable, the band edges at the passive corners came apart (``signoff sim
signoff/pa.toml lsig_hi`` at each corner, schematic): 12.2 dBm at 6 GHz at ff_cold, where the MIM caps are 10%
small and the lower skirt moves up, and 13.8 dBm at 12 GHz at ss_cold, where they are 10% large. The 6 GHz rows
had been run at ss_hot only, which is the wrong end for the lower edge.

The 54 ohm loading at the output node is gone. 178 ohm of rppd now sits across each collector feed coil, where
it carries no DC, the series caps are 0.36 pF and the output coils 0.52 nH, so the output coil and the series cap
set the upper edge together with the output stage's input capacitance, and the loading flattens the middle of
the band. A scratch search over candidate networks in private decks of the whole amplifier found the same
element values with rhigh in place of the rppd, whose corner spread favours the slow corner. The rppd keeps the
loading matched to the tail's resistor, so the base swing does not follow the resistor corner. From ``make
own-corners`` (schematic, 0.3 nH feed):

=========  ===========  ===========  ============  =================
Corner     6 GHz (dBm)  9 GHz (dBm)  12 GHz (dBm)  Peak Vce (V)
=========  ===========  ===========  ============  =================
tt         16.56        17.91        17.36         2.93
ss_hot     15.80        16.80        14.72         2.65
ss_cold    14.88        15.74        14.03         2.64
ff_cold    14.94        19.21        18.72         3.34 (3.36 at 0 nH)
=========  ===========  ===========  ============  =================

pout_6g runs at ff_cold and pout_12g at ss_cold, 0.7 dB below ss_hot. The 12 GHz edge at ss_cold keeps 0.03 dB, and the DC
power at tt rose to 196 mW against the 200 mW of pdc_hi, so neither edge can take more drive from the tail.
