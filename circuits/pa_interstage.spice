.subckt pa_interstage inp inn outp outn vcc gnd

* collector feed coil, centre tap at the local supply
Xlfp inp tap gnd coil l=0.8n q=15  $ shunt arm of the step-up to the driver
Xlfn inn tap gnd coil l=0.8n q=15

* centre tap decap and feed
* the feed keeps this tap apart from the balun's, whose shared node closed a common-mode loop.
* the decap is large enough that, seen from vcc through the feed, it damps the supply feed
* rather than resonating with it
Xcdec tap tapret gnd cap_rfcmim w=70u l=70u wfeed=10u m=2  $ two of 7.4 pF
Lret tapret gnd 30p  $ ground return estimate
Xrfeed vcc tap gnd rppd w=20u l=0.5u b=0  $ 10 ohm, 60 mV at the driver current

* series coupling
Xccp inp outp cap_cmim w=18.4u l=18.4u  $ 0.51 pF, series arm of the step-up
Xccn inn outn cap_cmim w=18.4u l=18.4u

* output shunt coil, centre tap grounded
Xlop outp gnd gnd coil l=0.28n q=15  $ resonates the output stage input near 10 GHz, base swing rising toward 12 GHz under drive
Xlon outn gnd gnd coil l=0.28n q=15

* loading for a low q
Xrlp outp gnd gnd rppd w=6u l=0.98u b=0  $ 54 ohm, with the ballast sets the transimpedance
Xrln outn gnd gnd rppd w=6u l=0.98u b=0

* wire loads
Xwip inp gnd cparasitic c=10f
Xwin inn gnd cparasitic c=10f
Xwop outp gnd cparasitic c=10f
Xwon outn gnd cparasitic c=10f
.ends
