.subckt pa_bias vcc gnd iref hi vbd vtd vcd vbo_a vbo_b vco

* iref input, 4.2 uA per um at l = 0.5 um, every feed at the same density
* the short channel keeps the mirror gates small, so iref slews them to conduction in about 2 ns at enable
Xm_ref iref iref vcc vcc sg13_hv_pmos w=24u l=0.5u ng=3 as=4.8p ad=4.8p ps=27u pd=27u
Xr_off vcc iref gnd rhigh w=1u l=26.82u b=5  $ 250k holds every mirror off when the sink is off, 167 um folded in six

* range select, lo high in the low range
Xm_inv lo hi vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xr_inv lo gnd gnd rhigh w=1u l=28.32u b=5  $ 250k, 8 uA in the low range only, 176 um folded in six

* tail reference
* qa and qb run at a fixed current ratio, so the loop through vtd holds their vbe step,
* vt ln 8, across the replica's emitter resistor, and the tail is an 8:1 copy of the replica
Xm_ft vtd iref vcc vcc sg13_hv_pmos w=72u l=0.5u ng=7 as=14p ad=14p ps=78u pd=78u  $ 300 uA
Xm_fqb xr iref vcc vcc sg13_hv_pmos w=2.25u l=0.5u ng=1 as=0.45p ad=0.45p ps=3u pd=3u  $ 9.4 uA
Xq_a vtd ta gnd gnd npn13G2 Nx=4  $ 70 uA an emitter, 8 times qb's density
Xr_ab xr ta gnd rppd w=1u l=0.5u b=0  $ 200 ohm, loop break for the loop-gain run
Xq_b xr xr erep gnd npn13G2 Nx=1
Xq_rep crep vtd erep gnd npn13G2 Nx=10  $ 1:8 of the tail
Xr_rep erep gnd gnd rppd w=7.5u l=2.35u b=0  $ 91 ohm, 8 times the tail resistor
Xr_crep vcc crep gnd rppd w=1u l=3.8u b=0  $ 1.05k, keeps the replica out of saturation at ss_hot
* at enable vtd's feed outruns qb's. the miller charge lifts qa's base with vtd, so the tail does not
* overshoot when the iref pin starts open
Xc_td vtd ta cap_cmim w=14.1u l=14.1u  $ 0.3 pF miller, crossing below the supply resonance at every corner
Xr_bl vtd gnd gnd rhigh w=1u l=26.685u b=7  $ 300k, holds the tail off on feed leakage when iref is zero, 222 um folded in eight

* beta share
* qs runs at 3.5 times qa's current and its base current comes out of qb's feed, so the
* vbe step grows where beta is low (slow and hot), as the output stage needs more drive there
Xq_s cs xr gnd gnd npn13G2 Nx=7 m=2
Xq_cs vcc vcc cs gnd npn13G2 Nx=10  $ diode load, no miller gain at xr and vcb near 0.3 V, clear of avalanche

* sink reference
Xm_fc cb iref vcc vcc sg13_hv_pmos w=38.4u l=0.5u ng=4 as=7.7p ad=7.7p ps=41u pd=41u  $ 160 uA, so the sinks' base current takes little of it
Xq_cd cb cb ecd gnd npn13G2 Nx=4  $ 40 uA an emitter
Xr_cd ecd gnd gnd rppd w=1u l=0.77u b=0  $ 270 ohm
Xc_cb cb gnd cap_cmim w=8u l=8u  $ 0.1 pF, small so that the feed lifts cb within 2 ns at enable

* low range, a copy of the sink reference takes 80 uA of qa's feed
* qa then runs at 5.9 times qb's density, and the tail falls to about 0.85 of its high-range value
Xq_st vtd cb est gnd npn13G2 Nx=2
Xr_st est sw gnd rppd w=1u l=1.56u b=0  $ 475 ohm, about 65 ohm more in the switch
Xm_st sw lo gnd gnd sg13_hv_nmos w=40u l=0.5u ng=8 as=13.6p ad=13.6p ps=56u pd=56u

* cascode base level, a filtered drop below vcc
* the sinks copy the sink reference at equal density, so the drops hold over temperature
Xr_pu vcc vf gnd rppd w=4u l=3.58u b=0  $ 250 ohm
Xc_f vf gnd cap_cmim w=73u l=73u  $ 8 pF, keeps the supply's ring under drive out of vcd
Xr_pf vf vcd gnd rppd w=4u l=3.58u b=0  $ 250 ohm, 0.16 V from vcc with the one above
Xq_cs2 vcd cb ecs gnd npn13G2 Nx=8  $ 320 uA
Xr_cs ecs gnd gnd rppd w=2u l=0.77u b=0  $ 135 ohm

* driver base level, 0.72 V below vcc
* the termination, its coupling caps and the tap decap hang on vbd, so its own 1.6 mA chain of 450 ohm
* moves them within about 2 ns at enable
Xr_bu vcc vg gnd rppd w=4u l=1.27u b=0  $ 100 ohm
Xc_g vg gnd cap_cmim w=58u l=58u m=2  $ 10 pF, supply filter, in two because the kit allows 5625 um2 a MIM
Xr_bd vg vbd gnd rppd w=4u l=5.12u b=0  $ 350 ohm
Xq_bs vbd cb ebs gnd npn13G2 Nx=8 m=5  $ 1.6 mA
Xr_bs ebs gnd gnd rppd w=8u l=0.56u b=0  $ 27 ohm

* segment a reference, 1:120 of the array
Xm_fa xa iref vcc vcc sg13_hv_pmos w=39.6u l=0.5u ng=4 as=8p ad=8p ps=43u pd=43u  $ 165 uA, 10% over because the reference self-heats
Xq_ra xa ba gnd gnd npn13G2 Nx=1  $ 0.15 mA an emitter, as in the array
Xr_ba ba vbo_a gnd rppd w=1u l=22.9u b=0  $ 6k, the ballast times 60 emitters
Xq_ha vcc xa vbo_a gnd npn13G2 Nx=10 m=2  $ 25 uA an emitter keeps the reference stack under 1.75 V at ss_cold
Xr_la vbo_a gnd gnd rppd w=2u l=11.8u b=0  $ 1.6k, 0.5 mA standing current sets the helper's 50 ohm
* the feed alone charges xa at enable, so its compensation is small and vbo_a carries no decap
Xc_xa xa za cap_cmim w=11.5u l=11.5u  $ 0.2 pF
Xr_za za gnd gnd rppd w=1u l=7.4u b=0  $ 2k, for margin against the drawn wiring of xa at ff_cold
Xr_xa xa gnd gnd rhigh w=0.5u l=28.13u b=11  $ 1M takes the feed's leakage with iref off, so the helper stays off, 345 um folded in twelve

* segment b reference, 1:80 of the array
* in the low range the helper's base is pulled to ground and the feed's 165 uA goes with it,
* so the reference and the helper carry nothing and vbo_b rests on its bleed
Xm_fb xb iref vcc vcc sg13_hv_pmos w=39.6u l=0.5u ng=4 as=8p ad=8p ps=43u pd=43u
Xm_cut xb lo gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u  $ 0.1 V at 165 uA
Xq_rb xb bb gnd gnd npn13G2 Nx=1
Xr_bb bb vbo_b gnd rppd w=1u l=22.9u b=0  $ 6k, the ballast times 40 emitters
Xq_hb vcc xb vbo_b gnd npn13G2 Nx=10 m=2
Xr_lb vbo_b gnd gnd rppd w=2u l=11.8u b=0  $ 1.6k, also the pull-down of vbo_b in the low range
Xc_xb xb zb cap_cmim w=11.5u l=11.5u
Xr_zb zb gnd gnd rppd w=1u l=7.4u b=0
Xr_xb xb gnd gnd rhigh w=0.5u l=28.13u b=11

* cascode base reference, a vbe multiplier fed from vcc
* vco is 1.65 vbe at 27 C, 1.39 V at tt, set by the cb devices' peak vce at the balun's lower edge at
* ff and by the ce devices' self-heating. the multiplier returns through a switch on segment a's base
* bias, so with iref at zero vco rests at vcc, where the cascodes are safe while the bases come up.
* the cascodes saturate at the collectors' troughs at the lower band edge and draw their base current
* from the shunt's standing current. 202 ohm keeps the shunt conducting there at ff, where 270 and 246 ohm
* let vco sag 70 to 95 mV at the burst's start
Xr_vf vcc vco gnd rppd w=10u l=7.5u b=0  $ 202 ohm, 2.7 mA at tt
Xq_vs vco bs es gnd npn13G2 Nx=10

* part rsil, so vco falls 80 mV from -40 to 85 C rather than 145 mV and the cb devices take no more
* of the swing hot than cold
Xr_vs1 vco vs1 gnd rsil w=0.5u l=22.5u b=0  $ 320 ohm at 27 C, three straight ones as the kit draws rsil
Xr_vs2 vs1 vs2 gnd rsil w=0.5u l=22.5u b=0
Xr_vs3 vs2 vs3 gnd rsil w=0.5u l=22.5u b=0
Xr_vu vs3 bs gnd rppd w=1u l=6.15u b=0  $ 1.65k, 2.61k with the rsil
Xr_vd bs es gnd rppd w=1u l=15.3u b=0  $ 4k, low so that the base current adds little to the output resistance

* ripple filter at the multiplier's base
* rectified there, vco's ripple pulled its mean down. 0.5 pF on a 2.9k divider slowed the vco loop
* until a kick at the inter-stage tap rang down by 9 dB only
Xc_bs bs gnd cap_cmim w=12.5u l=16u  $ 0.3 pF, 340 MHz with the divider

* the base resistor keeps the saturated switch's charge off vbo_a. without it the transient solver
* lost the switch at fast steps of vco
Xq_sw es bsw gnd gnd npn13G2 Nx=10 m=5  $ about 9 ohm in saturation
Xr_bsw vbo_a bsw gnd rppd w=1u l=1.67u b=0  $ 500 ohm
.ends
