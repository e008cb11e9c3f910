.subckt pa_balun inp inn out vcc gnd

* transformer, 1:1 with two turns each, primary on TopMetal2 stacked over the secondary
* the collector load and the port differ little, so the capacitive norton step carries
* the ratio. lp and the caps below are fitted for a 45 to 50 ohm real part from 6 to
* 12 GHz at the best passive efficiency at 9 GHz.
* kpp is 0.5 because each primary half runs a whole turn beside the other half, which
* holds the common-mode inductance of the tap to lp/6.
* cps is 5700 um2 of overlap at about 13 aF/um2 plus fringe. the secondary shields the
* primary from the substrate, so cpg is small.
Xt inp inn vcc sec gnd gnd xfmr lp=0.78n ls=0.78n k=0.75 kpp=0.5 q=12 cps=90f cpg=8f csg=15f

* collector capacitance top-up
* a floating cap adds to the differential load only, so the common-mode resonance stays high
Xcp inp inn cap_cmim w=11.4u l=11.4u  $ 195 fF

* secondary shunt and series caps
Xcsh sec gnd cap_cmim w=11.5u l=11.5u  $ 200 fF
Xcse sec out cap_cmim w=18.4u l=18.4u  $ 510 fF

* output shunt coil, also the dc path of out to ground
Xlo out gnd gnd coil l=1.42n q=15

* centre tap decap
* sized to series-resonate with the windings' common-mode inductance near 18 GHz,
* so the second harmonic of both halves sees about 10 ohm instead of 70 ohm
Xct vcc ret_ct gnd cap_rfcmim w=27u l=27u wfeed=10u  $ 1.1 pF
Lret_ct ret_ct gnd 15p  $ ground return estimate, decap beside the tap

* supply damper
* the tap decap rings with the 0.3 nH supply feed near 9 GHz, so 17 ohm in
* series with 11 pF holds that resonance to a q near 1
Xrdamp vcc damp gnd rppd w=12u l=0.5u b=0  $ 17 ohm
Xcd1 damp ret_cd gnd cap_rfcmim w=60u l=60u wfeed=20u
Xcd2 damp ret_cd gnd cap_rfcmim w=60u l=60u wfeed=20u
Lret_cd ret_cd gnd 15p  $ ground return estimate, two decaps on one strap

* wire loads
Xw_inp inp gnd cparasitic c=15f
Xw_inn inn gnd cparasitic c=15f
Xw_sec sec gnd cparasitic c=10f
Xw_out out gnd cparasitic c=20f
Xw_vcc vcc gnd cparasitic c=20f
.ends
