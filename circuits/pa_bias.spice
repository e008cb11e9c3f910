.subckt pa_bias vcc gnd iref hi vbd vtd vcd vbo_a vbo_b vco

* iref input, 0.52 uA per um at l = 1 um
Xm_ref iref iref vcc vcc sg13_hv_pmos w=193u l=1u ng=20 as=39p ad=39p ps=209u pd=209u  $ weak inversion keeps vdsat under 0.15 V at ss_cold
Xr_off vcc iref gnd rhigh w=1u l=167u b=0  $ 250k holds every mirror off when the sink is off

* range select, lo high in the low range
Xm_inv lo hi vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
Xr_inv lo gnd gnd rhigh w=1u l=176u b=0  $ 250k, 8 uA in the low range only

xdrive vcc gnd iref lo vbd vtd vcd pa_bias_drive
xoutput vcc gnd iref lo vbo_a vbo_b vco pa_bias_output

* wire loads
Xw_iref iref gnd cparasitic c=20f
Xw_lo lo gnd cparasitic c=5f
.ends

.subckt pa_bias_drive vcc gnd pg lo vbd vtd vcd

* tail reference
* the diode runs at a higher current density than the driver tail, so the tail current
* is the vbe step over the tail resistor (ptat) plus this branch's iref copy over rppd
Xm_ft vtd pg vcc vcc sg13_hv_pmos w=577u l=1u ng=58 as=115p ad=115p ps=623u pd=623u  $ 300 uA
Xq_rt vtd vtd ert gnd npn13G2 Nx=1
Xr_rt ert gnd gnd rppd w=6u l=0.5u b=0  $ 33 ohm, 10 mV against the 38 mV vbe step at tt
Xc_td vtd gnd cap_cmim w=36u l=36u  $ 2 pF

* sink reference
Xm_fc cb pg vcc vcc sg13_hv_pmos w=77u l=1u ng=8 as=15p ad=15p ps=84u pd=84u  $ 40 uA
Xq_cd cb cb ecd gnd npn13G2 Nx=1
Xr_cd ecd gnd gnd rppd w=1u l=3.908u b=0  $ 1.08k
Xc_cb cb gnd cap_cmim w=26u l=26u  $ 1 pF

* low range, a copy of the sink reference takes 60 uA from the tail reference
Xq_st vtd cb est gnd npn13G2 Nx=1
Xr_st est sw gnd rppd w=1u l=1.335u b=0  $ 415 ohm, about 130 ohm more in the switch
Xm_st sw lo gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=28u pd=28u

* cascode and driver base levels, fixed drops below vcc
* the sink is a low-density copy of the sink reference, so its current and the drop to vbd
* rise with temperature and keep the pair's common-mode level centred between the
* saturation of the tail and of the pair
Xr_pu vcc vcd gnd rppd w=4u l=7.434u b=0  $ 500 ohm, 0.15 V
Xr_b vcd vbd gnd rppd w=1u l=6.113u b=0  $ 1.65k, 0.5 V
Xq_bs vbd cb ebs gnd npn13G2 Nx=10 m=4  $ 300 uA
Xr_bs ebs gnd gnd rppd w=2u l=1.944u b=0  $ 287 ohm

* wire loads
Xw_vtd vtd gnd cparasitic c=10f
Xw_vbd vbd gnd cparasitic c=10f
Xw_vcd vcd gnd cparasitic c=10f
Xw_cb cb gnd cparasitic c=5f
.ends

.subckt pa_bias_output vcc gnd pg lo vbo_a vbo_b vco

* segment a reference, 1:120 of the array
Xm_fa xa pg vcc vcc sg13_hv_pmos w=320u l=1u ng=24 as=64p ad=64p ps=345u pd=345u  $ 165 uA, 10% over because the reference self-heats
Xq_ra xa ba gnd gnd npn13G2 Nx=1  $ 0.15 mA an emitter, as in the array
Xr_ba ba vbo_a gnd rppd w=1u l=22.9u b=0  $ 6k, the ballast times 60 emitters
Xq_ha vcc xa vbo_a gnd npn13G2 Nx=10 m=2  $ 25 uA an emitter keeps the reference stack under 1.75 V at ss_cold
Xr_la vbo_a gnd gnd rppd w=2u l=11.8u b=0  $ 1.6k, 0.5 mA standing current sets the helper's 50 ohm
Xc_xa xa za cap_cmim w=56u l=56u  $ 4.7 pF
Xr_za za gnd gnd rppd w=1u l=1.65u b=0  $ 500 ohm
* the decap holds the bases' common mode down near 6 GHz, where the supply loop through the
* inter-stage tap has its gain
Xc_va vbo_a ret_va gnd cap_rfcmim w=57u l=57u wfeed=20u  $ 5 pF
Lret_va ret_va gnd 20p  $ ground return estimate, strap to the array ground

* segment b reference, 1:80 of the array
* in the low range the helper's base is pulled to ground and the feed's 165 uA goes with it,
* so the reference and the helper carry nothing and vbo_b rests on its bleed
Xm_fb xb pg vcc vcc sg13_hv_pmos w=320u l=1u ng=24 as=64p ad=64p ps=345u pd=345u
Xm_cut xb lo gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u  $ 0.1 V at 165 uA
Xq_rb xb bb gnd gnd npn13G2 Nx=1
Xr_bb bb vbo_b gnd rppd w=1u l=22.9u b=0  $ 6k, the ballast times 40 emitters
Xq_hb vcc xb vbo_b gnd npn13G2 Nx=10 m=2
Xr_lb vbo_b gnd gnd rppd w=2u l=11.8u b=0  $ 1.6k, also the pull-down of vbo_b in the low range
Xc_xb xb zb cap_cmim w=56u l=56u
Xr_zb zb gnd gnd rppd w=1u l=1.65u b=0
Xc_vb vbo_b ret_vb gnd cap_rfcmim w=57u l=57u wfeed=20u
Lret_vb ret_vb gnd 20p  $ ground return estimate

* cascode base reference, a vbe multiplier fed from vcc
* vco tracks 1.4 vbe, so the ce collectors sit near 0.37 V over temperature. a follower would
* need its base above vcc. the cascode base current, up to 0.25 mA under drive, comes out of
* the shunt's standing current, so that is 2.5 mA and the shunt keeps about 20 ohm.
Xr_vf vcc vco gnd rppd w=10u l=10u b=0  $ 270 ohm
Xq_vs vco bs gnd gnd npn13G2 Nx=10
Xr_vu vco bs gnd rppd w=1u l=12.7u b=0  $ 3.3k
Xr_vd bs gnd gnd rppd w=1u l=30.6u b=0  $ 8k

* wire loads
Xw_xa xa gnd cparasitic c=5f
Xw_xb xb gnd cparasitic c=5f
Xw_bs bs gnd cparasitic c=3f
.ends
