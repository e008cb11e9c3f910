.subckt pa_interstage inp inn outp outn vcc gnd

* collector feed coil, centre tap at the local supply
Xlfp inp tap gnd coil l=0.7n q=15  $ shunt arm of the step-up, 0.7 nH lifts the upper edge
Xlfn inn tap gnd coil l=0.7n q=15

* loading for a low q, across the feed coils
* the same rppd as the rppd half of the driver's tail resistor, so the base swing keeps part of the
* tail's track of the resistor corner
Xrap inp tap gnd rppd w=4u l=3.235u b=0  $ 228 ohm, sets the transimpedance
Xran inn tap gnd rppd w=4u l=3.235u b=0

* centre tap decap and feed
* the feed keeps this tap apart from the balun's, whose shared node closed a common-mode loop.
* the decap is large enough that, seen from vcc through the feed, it damps the supply feed
* rather than resonating with it
Xcdec tap tapret gnd cap_rfcmim w=70u l=70u wfeed=10u m=2  $ two of 7.4 pF
Lret tapret gnd 30p  $ ground return estimate
Xrfeed vcc tap gnd rppd w=20u l=0.5u b=0  $ 10 ohm, 60 mV at the driver current

* series coupling
Xccp inp outp cap_cmim w=18.92u l=18.92u  $ 0.54 pF, series arm, coupled for the 6 GHz edge at ff
Xccn inn outn cap_cmim w=18.92u l=18.92u

* output shunt coil, centre tap grounded
* with the loading on the collector side, this coil and the series cap set the upper edge with the
* output stage's input capacitance, so the mim corner moves the band less.
* the drawn output stage adds about 0.2 pF a side at its input. 0.34 nH takes it back and lifts
* the dip between the two resonances, near 7.5 GHz at ss_cold, where the gain is least at ss_hot
Xlop outp gnd gnd coil l=0.34n q=15
Xlon outn gnd gnd coil l=0.34n q=15

* wire loads
Xwip inp gnd cparasitic c=10f
Xwin inn gnd cparasitic c=10f
Xwop outp gnd cparasitic c=10f
Xwon outn gnd cparasitic c=10f
.ends
