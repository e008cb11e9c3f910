.subckt pa_balun inp inn out vcc gnd

* transformer, about 1:1.26, primary on TopMetal2 stacked over the secondary
* lp and the caps below were first fitted for a 44 ohm real part from 6 to 11 GHz, with as much
* capacitance across the primary as that fit allows, because the same capacitance terminates
* the collectors' second harmonic.
* the drawn output stage puts about 0.1 pF of wiring across the collectors. both windings are 15%
* smaller than in that fit, at the same ratio, so the upper edge returns and the smaller
* windings' common-mode inductance keeps the trap's peak down with the smaller caps below.
* the primary halves are interleaved turn by turn, so kpp is 0.72 and the common-mode
* inductance at the tap is mostly the windings' own internal inductance.
* cps is 5700 um2 of overlap at about 13 aF/um2 plus fringe. the secondary shields the
* primary from the substrate, so cpg is small.
Xt inp inn tap sec gnd gnd xfmr lp=0.558n ls=0.889n k=0.75 kpp=0.72 q=12 cps=90f cpg=8f csg=15f

* collector capacitance top-up and second-harmonic trap
* the two caps in series are the 180 fF across the primary that the match needs beside the
* drawn wiring. their midpoint returns through a small coil, so the common mode of the
* collectors sees a series resonance near 21 GHz while the differential load is unchanged.
Xca inp trap cap_cmim w=15.5u l=15.5u  $ 360 fF
Xcb inn trap cap_cmim w=15.5u l=15.5u
Xltrap trap gnd gnd coil l=80p q=15  $ 21 GHz with 360 fF

* secondary series cap and output shunt coil, the coil also the dc path of out to ground
* 395 fF and 1.67 nH lift the collectors' load at 7 to 8 GHz, where the inter-stage network is
* least at ss_cold. a smaller cap lifts the load at 6.1 to 6.25 GHz at ff, where the cascodes' peak
* vce then passes 3.5 V as the drive starts
Xcse sec out cap_cmim w=16.18u l=16.18u  $ 395 fF
Xlo out gnd gnd coil l=1.67n q=15

* centre tap decaps
* 5.6 pF in six pieces, each on its own short strap, series-resonates with the windings'
* common-mode inductance near 13 GHz. with the trap the collectors' common mode sees
* under 4.6 ohm a side from 12 to 24 GHz.
Xct tap rct gnd cap_rfcmim w=25u l=25u wfeed=19u m=6  $ six of 0.94 pF
Lrct rct gnd 2.5p  $ ground return estimate, 15 pH a decap beside the tap, six in parallel

* tap feed
* the coil hides the supply feed from the tap above a few GHz, so the termination holds
* for any feed from 0 to 0.5 nH. it also keeps the collectors' common-mode current out of
* vcc, where the inter-stage tap would carry it back to the bases. 0.44 ohm at dc.
Xlfeed vcc tap gnd coil l=0.45n q=15

* tap damper
* 5 ohm in series with 50 pF damps the tap decaps against the feed coil and the supply
* feed, soaks up the collectors' common mode near 6 GHz, and limits the dip of the tap when a
* burst starts and the collectors' mean current steps up by about 90 mA
Xrdamp tap damp gnd rppd w=40u l=0.5u b=0  $ 5 ohm
Xcd damp ret_cd gnd cap_rfcmim w=75u l=75u wfeed=20u m=6  $ six of 8.4 pF
Lret_cd ret_cd gnd 15p  $ ground return estimate, six decaps on one strap

* supply entry decap and damper
* the supply feed, the tap coil and the inter-stage tap decap meet at vcc. the decap holds vcc
* down above the feed resonance, and the damper takes that resonance to a q under 1.2 for
* any feed from 0.05 to 0.5 nH, without help from the inter-stage tap.
Xcv vcc ret_cv gnd cap_rfcmim w=40.8u l=40.8u wfeed=20u m=4  $ four of 2.5 pF
Lret_cv ret_cv gnd 5p  $ ground return estimate, 20 pH a decap, four in parallel
Xrv vcc dv gnd rppd w=100u l=0.5u b=0  $ 2 ohm
Xcdv dv ret_dv gnd cap_rfcmim w=73u l=73u wfeed=20u m=5  $ five of 8 pF
Lret_dv ret_dv gnd 15p  $ ground return estimate, five decaps on one strap

* wire loads
Xw_inp inp gnd cparasitic c=15f
Xw_inn inn gnd cparasitic c=15f
Xw_sec sec gnd cparasitic c=10f
Xw_out out gnd cparasitic c=20f
Xw_vcc vcc gnd cparasitic c=20f
Xw_tap tap gnd cparasitic c=20f
Xw_dv dv gnd cparasitic c=10f
.ends
