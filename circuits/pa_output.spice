.subckt pa_output inp inn outp outn vbo_a vbo_b vco gnd dret

* segment a, positive half
Xcc_ap inp base_ap cap_cmim w=51.6u l=51.6u  $ 4 pF, six times the base capacitance at drive
Xrb_ap vbo_a base_ap gnd rppd w=2u l=0.5u b=0  $ 100 ohm, 600 per device, bias time constant 0.8 ns with the helper
Xce_ap mid_ap base_ap gnd gnd npn13G2 Nx=10 m=6
Xcb_ap outp cbase_ap mid_ap gnd npn13G2 Nx=10 m=6
Xrd_ap vco cbase_ap gnd rppd w=50u l=0.5u b=0  $ 4 ohm, 2 ohm let the array ring near 33 GHz at ff_cold under drive

* segment a, negative half
Xcc_an inn base_an cap_cmim w=51.6u l=51.6u
Xrb_an vbo_a base_an gnd rppd w=2u l=0.5u b=0
Xce_an mid_an base_an gnd gnd npn13G2 Nx=10 m=6
Xcb_an outn cbase_an mid_an gnd npn13G2 Nx=10 m=6
Xrd_an vco cbase_an gnd rppd w=50u l=0.5u b=0

* segment b, positive half
Xcc_bp inp base_bp cap_cmim w=42.4u l=42.4u  $ 2.7 pF
Xrb_bp vbo_b base_bp gnd rppd w=2u l=0.89u b=0  $ 150 ohm, same per device as segment a
Xce_bp mid_bp base_bp gnd gnd npn13G2 Nx=10 m=4
Xcb_bp outp cbase_bp mid_bp gnd npn13G2 Nx=10 m=4
Xrd_bp vco cbase_bp gnd rppd w=33u l=0.5u b=0  $ 6 ohm

* segment b, negative half
Xcc_bn inn base_bn cap_cmim w=42.4u l=42.4u
Xrb_bn vbo_b base_bn gnd rppd w=2u l=0.89u b=0
Xce_bn mid_bn base_bn gnd gnd npn13G2 Nx=10 m=4
Xcb_bn outn cbase_bn mid_bn gnd npn13G2 Nx=10 m=4
Xrd_bn vco cbase_bn gnd rppd w=33u l=0.5u b=0

* cascode base decaps, one beside each half, all on vco and returned through the dret strap
Xdc_a vco dret gnd cap_rfcmim w=40u l=40u wfeed=10u m=2  $ two of 2.4 pF
Xdc_b vco dret gnd cap_rfcmim w=32u l=32u wfeed=10u m=2  $ two of 1.5 pF
.ends
