.subckt pa_output inp inn outp outn vbo_a vbo_b vco_a vco_b gnd

* segment a, positive half
Xcc_ap inp base_ap cap_cmim w=51.6u l=51.6u  $ 4 pF, six times the base capacitance at drive
Xrb_ap vbo_a base_ap gnd rhigh w=1u l=1.92u b=0  $ 3k, 18k per Nx=10 device, the drop of the rectified base current limits the drive
Xce_ap mid_ap base_ap gnd gnd npn13G2 Nx=10 m=6
Xcb_ap outp cbase_ap mid_ap gnd npn13G2 Nx=10 m=6
Xrd_ap vco_a cbase_ap gnd rppd w=100u l=0.5u b=0  $ 2 ohm, 2 mV at the 1 mA avalanche sink
Xdc_ap vco_a ret_ap gnd cap_rfcmim w=40u l=40u wfeed=10u
Lret_ap ret_ap gnd 20p  $ ground return estimate, 40 um strap to the array ground

* segment a, negative half
Xcc_an inn base_an cap_cmim w=51.6u l=51.6u
Xrb_an vbo_a base_an gnd rhigh w=1u l=1.92u b=0
Xce_an mid_an base_an gnd gnd npn13G2 Nx=10 m=6
Xcb_an outn cbase_an mid_an gnd npn13G2 Nx=10 m=6
Xrd_an vco_a cbase_an gnd rppd w=100u l=0.5u b=0
Xdc_an vco_a ret_an gnd cap_rfcmim w=40u l=40u wfeed=10u
Lret_an ret_an gnd 20p  $ ground return estimate

* segment b, positive half
Xcc_bp inp base_bp cap_cmim w=42.4u l=42.4u  $ 2.7 pF
Xrb_bp vbo_b base_bp gnd rhigh w=1u l=2.94u b=0  $ 4.5k, same per device as segment a
Xce_bp mid_bp base_bp gnd gnd npn13G2 Nx=10 m=4
Xcb_bp outp cbase_bp mid_bp gnd npn13G2 Nx=10 m=4
Xrd_bp vco_b cbase_bp gnd rppd w=66u l=0.5u b=0  $ 3 ohm
Xdc_bp vco_b ret_bp gnd cap_rfcmim w=32u l=32u wfeed=10u
Lret_bp ret_bp gnd 20p  $ ground return estimate

* segment b, negative half
Xcc_bn inn base_bn cap_cmim w=42.4u l=42.4u
Xrb_bn vbo_b base_bn gnd rhigh w=1u l=2.94u b=0
Xce_bn mid_bn base_bn gnd gnd npn13G2 Nx=10 m=4
Xcb_bn outn cbase_bn mid_bn gnd npn13G2 Nx=10 m=4
Xrd_bn vco_b cbase_bn gnd rppd w=66u l=0.5u b=0
Xdc_bn vco_b ret_bn gnd cap_rfcmim w=32u l=32u wfeed=10u
Lret_bn ret_bn gnd 20p  $ ground return estimate

* wire loads
Xw_inp inp gnd cparasitic c=15f
Xw_inn inn gnd cparasitic c=15f
Xw_outp outp gnd cparasitic c=25f
Xw_outn outn gnd cparasitic c=25f
Xw_base_ap base_ap gnd cparasitic c=10f
Xw_base_an base_an gnd cparasitic c=10f
Xw_base_bp base_bp gnd cparasitic c=8f
Xw_base_bn base_bn gnd cparasitic c=8f
Xw_mid_ap mid_ap gnd cparasitic c=10f
Xw_mid_an mid_an gnd cparasitic c=10f
Xw_mid_bp mid_bp gnd cparasitic c=8f
Xw_mid_bn mid_bn gnd cparasitic c=8f
Xw_cbase_ap cbase_ap gnd cparasitic c=5f
Xw_cbase_an cbase_an gnd cparasitic c=5f
Xw_cbase_bp cbase_bp gnd cparasitic c=5f
Xw_cbase_bn cbase_bn gnd cparasitic c=5f
.ends
