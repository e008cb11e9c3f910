Drive window of the output stage
================================

The output stage sits on its beta-helper bias, so its class-AB current grows with the base swing over Vt and
the output power for a given drive rises from ss_hot to ff_cold. The driver's tail sets the drive, and the
window below bounds it: the drive must reach 14 dBm at ss_hot and keep the peak Vce of every output HBT under
3.5 V at ff_cold.

Every figure comes from the schematic, from a scratch copy of the output testbench (``benches/output.sp``)
with one drive level a run: the real bias (both sections), the inter-stage network as it is in the tree (0.8 nH
collector coils, 0.34 nH output coils, 10 ohm tap feed), the output stage, the lumped balun into 50 ohm and a
0.3 nH supply feed. The driver is replaced by a sine current of amplitude I into each driver collector node,
in antiphase, on 8 mA of quiescent current, with 45 fF a side. A fully switched pair with tail current I_tail
gives I = (2/pi) I_tail. Each drive level is its own 3 ns run from the operating point with the drive present
from the first cycle, seven levels a row from 1 to 6 mA (1.5 to 8 mA at 12 GHz). The bias settles within the
first nanosecond, the HBTs' self-heating does not, which moves the output power by less than 0.1 dB. Output
power and base swing (peak, at ``base_ap``) are taken over the last ten cycles, and the peak Vce of all eight
output groups over the whole run, the start included. Crossings are interpolated between levels, output power
in dB against log I. Each row holds the runs at one corner's models and supply, with iref overridden as
listed. The last column is the highest peak Vce at the top level.

Window
------

===  =======  =========  ==============  =================  =============  ================  ===========
GHz  Corner   iref (uA)  I, 14 dBm (mA)  Swing, 14 dBm (V)  I, 3.5 V (mA)  Swing, 3.5 V (V)  Top Vce (V)
===  =======  =========  ==============  =================  =============  ================  ===========
6    tt       95         2.10            0.072              > 6.0          > 0.167           3.44
6    tt       100        2.05            0.070              > 6.0          > 0.166           3.43
6    tt       105        2.00            0.069              > 6.0          > 0.165           3.42
6    ss_hot   95         2.59            0.094              > 6.0          > 0.196           3.03
6    ss_hot   105        2.47            0.089              > 6.0          > 0.194           3.03
6    ss_cold  95         1.81            0.070              > 6.0          > 0.181           3.14
6    ss_cold  105        1.74            0.068              > 6.0          > 0.180           3.14
6    ff_cold  95         1.98            0.053              3.47           0.089             3.69
6    ff_cold  105        1.89            0.051              3.01           0.080             3.69
9    tt       95         2.32            0.079              > 6.0          > 0.197           3.09
9    tt       100        2.26            0.077              > 6.0          > 0.198           3.09
9    tt       105        2.20            0.075              > 6.0          > 0.198           3.09
9    ss_hot   95         2.92            0.100              > 6.0          > 0.195           2.84
9    ss_hot   105        2.75            0.095              > 6.0          > 0.196           2.84
9    ss_cold  95         2.15            0.074              > 6.0          > 0.202           2.91
9    ss_cold  105        2.04            0.071              > 6.0          > 0.203           2.94
9    ff_cold  95         1.75            0.060              4.37           0.149             4.20
9    ff_cold  105        1.67            0.057              4.22           0.144             4.21
12   tt       95         2.62            0.087              > 8.0          > 0.220           2.96
12   tt       100        2.55            0.085              > 8.0          > 0.219           2.96
12   tt       105        2.49            0.083              > 8.0          > 0.218           2.96
12   ss_hot   95         4.10            0.116              > 8.0          > 0.212           2.71
12   ss_hot   105        3.92            0.111              > 8.0          > 0.211           2.72
12   ss_cold  95         2.59            0.084              > 8.0          > 0.210           2.77
12   ss_cold  105        2.48            0.081              > 8.0          > 0.207           2.76
12   ff_cold  95         1.80            0.064              6.21           0.174             3.80
12   ff_cold  105        1.70            0.061              6.12           0.171             3.81
===  =======  =========  ==============  =================  =============  ================  ===========

The two ends that bind are 14 dBm at ss_hot and 12 GHz (4.1 mA, 0.116 V) and 3.5 V at ff_cold and 6 GHz
(3.0 mA, 0.080 V). At one frequency the window is open: at 9 GHz any drive from 2.9 to 4.2 mA meets both, and
a tail with a PTAT share widens it further, since ss_hot runs 125 K hotter than ff_cold. A drive current that
is flat across the band has no window, because ss_hot at 12 GHz needs more current than ff_cold at 6 GHz
allows. The inter-stage network's transimpedance must rise by about 3 dB from 6 to 12 GHz under drive to close
that gap. The peak Vce levels off near 3.1 V at tt and 2.9 V at ss_hot over the range tabulated, because the
collectors' harmonics are terminated on chip.

The previous version of this note tabulated the first output stage, self-biased through 18k per device, whose
window was set by its ballast.

The inter-stage network has since been loaded on the collector side (see Base swing at the band edges), and the
table above was not rerun with it. The band-edge output power and peak Vce of the whole amplifier with the present
network are in doc/own_corners.md, from ``make own-corners``.
