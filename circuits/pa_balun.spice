.subckt pa_balun inp inn out vcc gnd

* transformer, 1:1 with two turns each, primary on TopMetal2 stacked over the secondary
* the collector load and the port differ little, so the capacitive norton step carries
* the ratio. lp and the caps below are fitted for a 45 to 50 ohm real part from 6 to
* 12 GHz at the best passive efficiency at 9 GHz.
* the primary halves are interleaved turn by turn, so kpp is 0.72 and the common-mode
* inductance at the tap is mostly the windings' own internal inductance.
* cps is 5700 um2 of overlap at about 13 aF/um2 plus fringe. the secondary shields the
* primary from the substrate, so cpg is small.
Xt inp inn tap sec gnd gnd xfmr lp=0.78n ls=0.78n k=0.75 kpp=0.72 q=12 cps=90f cpg=8f csg=15f

* collector capacitance top-up and second-harmonic trap
* the two caps in series are the 195 fF across the primary that the match needs. their
* midpoint returns through a small coil, so the common mode of the collectors sees a
* series resonance near 20 GHz while the differential load is unchanged.
Xca inp trap cap_cmim w=16.1u l=16.1u  $ 390 fF
Xcb inn trap cap_cmim w=16.1u l=16.1u
Xltrap trap gnd gnd coil l=80p q=15

* secondary shunt and series caps
Xcsh sec gnd cap_cmim w=11.5u l=11.5u  $ 200 fF
Xcse sec out cap_cmim w=18.4u l=18.4u  $ 510 fF

* output shunt coil, also the dc path of out to ground
Xlo out gnd gnd coil l=1.42n q=15

* centre tap decaps
* 5 pF in six pieces, each on its own short strap, series-resonates with the windings'
* common-mode inductance near 13 GHz. with the trap the collectors' common mode sees
* about 5 ohm a side or less from 12 to 24 GHz.
Xct tap rct gnd cap_rfcmim w=23.6u l=23.6u wfeed=19u m=6  $ six of 0.83 pF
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

* wire loads
Xw_inp inp gnd cparasitic c=15f
Xw_inn inn gnd cparasitic c=15f
Xw_sec sec gnd cparasitic c=10f
Xw_out out gnd cparasitic c=20f
Xw_vcc vcc gnd cparasitic c=20f
Xw_tap tap gnd cparasitic c=20f
.ends
