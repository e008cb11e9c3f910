.subckt pa_bias vcc gnd iref hi vbd vcd vbo_a vbo_b vco_a vco_b

* reference mirror, 0.5 uA per um at l = 1 um
Xm_ref iref iref vcc vcc sg13_hv_pmos w=193u l=1u ng=20 as=39p ad=39p ps=209u pd=209u  $ weak inversion keeps vdsat under 0.15 V at ss_cold
Xr_off vcc iref gnd rhigh w=1u l=167u b=0  $ 250k holds the mirror below threshold when the sink is off but leaks

* range select inverter
Xm_invp hib hi vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
Xm_invn hib hi gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u

* segment A reference, 1:120 of both sides
Xm_fa xa iref vcc vcc sg13_hv_pmos w=316u l=1u ng=30 as=63p ad=63p ps=340u pd=340u  $ 158 uA, 5% over for the reference's higher vce
Xq_ra xa ba gnd gnd npn13G2 Nx=1  $ 0.15 mA per emitter, as in the array
Xr_ba ba vbo_a gnd rhigh w=1u l=121.6u b=0  $ ballast copy, 3k times 60 emitters
Xq_ha vcc xa vbo_a gnd npn13G2 Nx=4  $ low density lowers the two-vbe stack
Xr_la vbo_a gnd gnd rppd w=1u l=77u b=0  $ 20k bleed
Xc_xa xa za cap_cmim w=58u l=58u  $ 5 pF helper loop compensation
Xr_za za gnd gnd rppd w=2u l=2.83u b=0  $ 400 ohm zero against the coupling caps behind the ballast

* segment B reference, 1:80 of both sides
Xm_gd gb gb vcc vcc sg13_hv_pmos w=20u l=1u ng=2 as=4p ad=4p ps=22u pd=22u  $ own diode, since a pass gate near threshold at ss_cold settles too slowly
Xm_gs gw nref gnd gnd sg13_hv_nmos w=4u l=2u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u  $ 10 uA
Xm_gw gb hi gw gnd sg13_hv_nmos w=4u l=0.5u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
Xm_off gb hi vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
Xm_fb xb gb vcc vcc sg13_hv_pmos w=316u l=1u ng=30 as=63p ad=63p ps=340u pd=340u
Xq_rb xb bb gnd gnd npn13G2 Nx=1
Xr_bb bb vbo_b gnd rhigh w=1u l=121.6u b=0  $ ballast copy, 4.5k times 40 emitters
Xq_hb vcc xb vbo_b gnd npn13G2 Nx=4
Xm_hb xb hib gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u  $ holds the helper off in the low range
Xr_lb vbo_b gnd gnd rppd w=1u l=77u b=0  $ 20k, weak pull-down in the low range
Xc_xb xb zb cap_cmim w=58u l=58u
Xr_zb zb gnd gnd rppd w=2u l=2.83u b=0

* driver reference, 1:50 of both sides
Xm_fd xd iref vcc vcc sg13_hv_pmos w=710u l=1u ng=70 as=142p ad=142p ps=766u pd=766u  $ 355 uA
Xq_rd xd bd ed gnd npn13G2 Nx=1
Xr_ed ed gnd gnd rppd w=2u l=3.42u b=0  $ 15 ohm times 50, plus the vbe step of the lower density
Xr_bd bd vbd gnd rppd w=1u l=43.6u b=0  $ 225 ohm times 50, the driver's 200 ohm feed plus half its 50 ohm termination

* folded helper
Xq_hd pd xd eh gnd npn13G2 Nx=1
Xr_eh eh gnd gnd rppd w=1u l=15.2u b=0  $ 4k lowers the loop's crossover
Xq_st xd xd vbd gnd npn13G2 Nx=1  $ start-up clamp, stays off once vbd is up
Xm_pd pd pd vcc vcc sg13_hv_pmos w=100u l=1u ng=10 as=20p ad=20p ps=108u pd=108u
Xm_po vbd pd vcc vcc sg13_hv_pmos w=100u l=1u ng=10 as=20p ad=20p ps=108u pd=108u
Xr_ld vbd gnd gnd rppd w=1u l=38.5u b=0  $ 10k bleed keeps the vbd pole above crossover
Xc_xd xd xz cap_cmim w=82u l=82u  $ 10 pF dominant pole
Xr_xz xz gnd gnd rppd w=1u l=7.5u b=0  $ 2k zero, so a decap on vbd leaves phase margin

* cascode levels, vbe plus a fixed fraction of vcc - vbe
Xq_lv ev ev gnd gnd npn13G2 Nx=1

* loop bias
Xm_fn nref iref vcc vcc sg13_hv_pmos w=50u l=1u ng=5 as=10p ad=10p ps=54u pd=54u  $ 25 uA
Xm_nref nref nref gnd gnd sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u

* vcd regulator
Xr_upc vcc tapc gnd rppd w=1u l=92.7u b=0
Xr_dnc tapc ev gnd rppd w=1u l=143.2u b=0
Xm_tc tc nref gnd gnd sg13_hv_nmos w=8u l=2u ng=1 as=2.7p ad=2.7p ps=17.4u pd=17.4u  $ 20 uA tail
Xm_ic oc tapc tc gnd sg13_hv_nmos w=20u l=1u ng=2 as=4p ad=4p ps=22u pd=22u
Xm_kc mc vcd tc gnd sg13_hv_nmos w=20u l=1u ng=2 as=4p ad=4p ps=22u pd=22u
Xm_mc mc mc vcc vcc sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
Xm_oc oc mc vcc vcc sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
Xr_oc vcc oc gnd rhigh w=1u l=670u b=0  $ 1 Meg holds the source off without iref
Xm_sc sc mc vcc vcc sg13_hv_pmos w=60u l=1u ng=6 as=12p ad=12p ps=65u pd=65u  $ 60 uA at balance, 120 uA when sinking
Xr_sc sc gnd gnd rppd w=1u l=38.5u b=0  $ 10k
Xm_pc vcd oc vcc vcc sg13_hv_pmos w=200u l=0.5u ng=20 as=40p ad=40p ps=216u pd=216u  $ sources 3 mA at tt
Xq_sc vcd sc ec gnd npn13G2 Nx=2  $ sinks 1 mA
Xr_ec ec gnd gnd rppd w=2u l=1.28u b=0  $ 200 ohm bounds the sink, so it can't fight the source
Xr_qc vcd gnd gnd rppd w=1u l=50u b=0  $ 13k keeps the source on while the cascodes return avalanche current
Xc_cc oc vcd cap_cmim w=45u l=45u  $ 3 pF miller

* vco_a regulator
Xr_upa vcc tapa gnd rppd w=1u l=164.4u b=0  $ vco 1.15 V at tt, low enough that the cascodes do not saturate hard at the collector troughs
Xr_dna tapa ev gnd rppd w=1u l=71.5u b=0
Xm_ta ta nref gnd gnd sg13_hv_nmos w=8u l=2u ng=1 as=2.7p ad=2.7p ps=17.4u pd=17.4u  $ 20 uA tail
Xm_ia oa tapa ta gnd sg13_hv_nmos w=20u l=1u ng=2 as=4p ad=4p ps=22u pd=22u
Xm_ka ma vco_a ta gnd sg13_hv_nmos w=20u l=1u ng=2 as=4p ad=4p ps=22u pd=22u
Xm_ma ma ma vcc vcc sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
Xm_oa oa ma vcc vcc sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
Xr_oa vcc oa gnd rhigh w=1u l=670u b=0  $ 1 Meg holds the source off without iref
Xm_sa sa ma vcc vcc sg13_hv_pmos w=60u l=1u ng=6 as=12p ad=12p ps=65u pd=65u  $ 60 uA at balance, 120 uA when sinking
Xr_sa sa gnd gnd rppd w=1u l=38.5u b=0  $ 10k
Xm_pa vco_a oa vcc vcc sg13_hv_pmos w=400u l=0.5u ng=40 as=80p ad=80p ps=430u pd=430u  $ sources 3 mA at ss_hot
Xq_sa vco_a sa ea gnd npn13G2 Nx=2  $ sinks 1 mA
Xr_ea ea gnd gnd rppd w=2u l=1.28u b=0  $ 200 ohm bounds the sink, so it can't fight the source
Xr_qa vco_a gnd gnd rppd w=1u l=50u b=0  $ 13k keeps the source on while the cascodes return avalanche current
Xc_ca oa vco_a cap_cmim w=45u l=45u  $ 3 pF miller

* vco_b regulator
Xr_upb vcc tapb gnd rppd w=1u l=164.4u b=0
Xr_dnb tapb ev gnd rppd w=1u l=71.5u b=0
Xm_tb tb nref gnd gnd sg13_hv_nmos w=8u l=2u ng=1 as=2.7p ad=2.7p ps=17.4u pd=17.4u  $ 20 uA tail
Xm_ib ob tapb tb gnd sg13_hv_nmos w=20u l=1u ng=2 as=4p ad=4p ps=22u pd=22u
Xm_kb mb vco_b tb gnd sg13_hv_nmos w=20u l=1u ng=2 as=4p ad=4p ps=22u pd=22u
Xm_mb mb mb vcc vcc sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
Xm_ob ob mb vcc vcc sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
Xr_ob vcc ob gnd rhigh w=1u l=670u b=0  $ 1 Meg holds the source off without iref
Xm_sb sb mb vcc vcc sg13_hv_pmos w=60u l=1u ng=6 as=12p ad=12p ps=65u pd=65u  $ 60 uA at balance, 120 uA when sinking
Xr_sb sb gnd gnd rppd w=1u l=38.5u b=0  $ 10k
Xm_pb vco_b ob vcc vcc sg13_hv_pmos w=400u l=0.5u ng=40 as=80p ad=80p ps=430u pd=430u  $ sources 3 mA at ss_hot
Xq_sb vco_b sb eb gnd npn13G2 Nx=2  $ sinks 1 mA
Xr_eb eb gnd gnd rppd w=2u l=1.28u b=0  $ 200 ohm bounds the sink, so it can't fight the source
Xr_qb vco_b gnd gnd rppd w=1u l=50u b=0  $ 13k keeps the source on while the cascodes return avalanche current
Xc_cb ob vco_b cap_cmim w=45u l=45u  $ 3 pF miller

* operating point start
* the kit's self-heating HBTs make Newton start badly at -40 C, so the main nets get a start.
.nodeset v(iref)=1.1 v(nref)=0.7 v(xa)=1.6 v(xd)=1.3 v(vbd)=1.0 v(vbo_a)=0.8 v(vcd)=1.5 v(vco_a)=1.15 v(vco_b)=1.15

* wire loads
Xw_iref iref gnd cparasitic c=20f
Xw_vbd vbd gnd cparasitic c=10f
Xw_vcd vcd gnd cparasitic c=10f
Xw_vboa vbo_a gnd cparasitic c=10f
Xw_vbob vbo_b gnd cparasitic c=10f
Xw_vcoa vco_a gnd cparasitic c=10f
Xw_vcob vco_b gnd cparasitic c=10f
Xw_xa xa gnd cparasitic c=5f
Xw_xb xb gnd cparasitic c=5f
Xw_xd xd gnd cparasitic c=5f
.ends
