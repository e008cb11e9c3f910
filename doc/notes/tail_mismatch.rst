Mismatch of the driver tail
===========================

The driver's tail current is the Vbe step of qa and qb, held across the replica's 91 ohm and copied 8:1 into the
tail, so every mismatch in that chain moves the drive that reaches the output bases. The five mismatch samples of
lsig_hi at tt (``signoff sim signoff/pa.toml lsig_hi --corner tt --samples 5``, schematic) read:

======  ====================  ============  ========  ============
Sample  Tail, quiescent (mA)  Output (dBm)  Pdc (mW)  Peak Vce (V)
======  ====================  ============  ========  ============
1       5.41                  18.52         210.7     3.072
2       4.37                  15.56         154.4     2.841
3       4.93                  16.96         178.2     2.968
4       5.64                  18.19         202.3     3.034
5       5.28                  17.91         195.0     2.951
======  ====================  ============  ========  ============

The nominal run gives 5.02 mA and 17.53 dBm. The output power follows the tail, about 2.3 dB for 10% of tail
current, and the spread of the tail (4.37 to 5.64 mA) is wider than the HBTs' Vbe mismatch alone explains. The
9.4 uA feed of qb is the smallest device of the mirror (2.25 um by 0.5 um), and a 10% error in its current moves
the step by 2.5 mV, or 5% of the tail. The peak Vce stays within the row's 3.5 V in every sample, and
vce_peak_mismatch is the only row that the specification judges over the samples. The DC power of two samples
is above the 200 mW that pdc_hi allows at the nominal point.

A larger qb feed at the same density, or a longer channel for that one device, would narrow the spread. Neither
has been run.
