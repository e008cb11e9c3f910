# Crossings

From `make crossings`, extracted netlists of the output stage and bias block and schematics of the other blocks, at ss_cold_fast_passives,ff_hot_low_supply,ff_cold_slow_passives,ss_hot_high_supply.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Small-signal gain, 6 to 12 GHz, high range | at least 15 | 15.63 | dB | ss_hot_high_supply | 15.63 | 20.067 | met |
| Stability mu above 1, 0.1 to 30 GHz, differential input, high range | at least 1 | 0.9921 |  | ff_cold_slow_passives | 0.9921 | 1.0669 | missed |
| Stability mu above 1, 0.1 to 30 GHz, common-mode input, high range | at least 1 | 0.9922 |  | ff_cold_slow_passives | 0.9922 | 1.0669 | missed |
| Input reflection to 100 ohms differential, 6 to 12 GHz | at most -8 | -10.24 | dB | ff_hot_low_supply | -12.252 | -10.24 | met (stretch) |
| Lower 3 dB edge of the small-signal gain | at most 5 | 9.757 | GHz | ff_cold_slow_passives | 8.715 | 9.757 | missed (stretch) |
| Upper 3 dB edge of the small-signal gain | at least 13 | 12.056 | GHz | ss_hot_high_supply | 12.056 | 13.364 | missed (stretch) |
| Drain-source voltage left to the PMOS feeds of the output reference branches | at least 0.15 | 0.19338 | V | ss_cold_fast_passives | 0.19338 | 0.63792 | met |
| Drain-source voltage left to the PMOS feed of the driver reference branch | at least 0.15 | 1.0007 | V | ss_cold_fast_passives | 1.0007 | 1.2794 | met |

Every figure that the benches printed:

```
sp_hi ss_cold_fast_passives: gain_min_db=17.448, gain_9g_db=18.904, sdd11_max_db=-10.283, mu_dd_min=1.0669, mu_dd_at_ghz=0.1, mu_cm_min=1.0669, mu_cm_at_ghz=0.1, f3db_low_ghz=8.715, f3db_high_ghz=12.87
sp_hi ff_hot_low_supply: gain_min_db=16.989, gain_9g_db=18.88, sdd11_max_db=-10.24, mu_dd_min=1.0669, mu_dd_at_ghz=0.1, mu_cm_min=1.0669, mu_cm_at_ghz=0.1, f3db_low_ghz=8.926, f3db_high_ghz=13.364
sp_hi ff_cold_slow_passives: gain_min_db=20.067, gain_9g_db=21.903, sdd11_max_db=-12.252, mu_dd_min=0.9921, mu_dd_at_ghz=11.214, mu_cm_min=0.9922, mu_cm_at_ghz=11.214, f3db_low_ghz=9.757, f3db_high_ghz=12.81
sp_hi ss_hot_high_supply: gain_min_db=15.63, gain_9g_db=18.186, sdd11_max_db=-12.114, mu_dd_min=1.0669, mu_dd_at_ghz=0.1, mu_cm_min=1.0669, mu_cm_at_ghz=0.1, f3db_low_ghz=8.938, f3db_high_ghz=12.056
bias ss_cold_fast_passives: room_a=0.19338..1.9, room_b=0.1938..1.9, room_d=1.0007..1.4088, level_vbd=1.3131..1.9, level_vtd=9.3579e-06..0.89228, level_vcd=1.7605..1.9, level_vbo_a=1.3557e-08..0.86508, level_vbo_b=5.0364e-09..0.86502, level_vco=1.2636..1.9, supply_late=-0.035076..-1.5632e-06, supply_early=-0.035076..-1.5632e-06, headroom_v=0.19338, headroom_drv_v=1.0007, vbd_v=1.3131, vtd_v=0.89228, vcd_v=1.7605, vbo_a_v=0.865, vbo_b_v=0.86502, vco_v=1.2636, icc_ma=35.077, icc_drift_ua=0, icc_off_ma=0.0015632, headroom_lo_v=0.19547, headroom_drv_lo_v=1.0155, vtd_lo_v=0.87962, vbo_b_lo_v=5.0364e-09, vco_lo_v=1.264, icc_lo_ma=24.253, icc_drift_lo_ua=0
bias ff_hot_low_supply: room_a=0.47185..1.8546, room_b=0.47294..1.8546, room_d=1.1064..1.4534, level_vbd=1.2269..1.8997, level_vtd=0.023034..0.78453, level_vcd=1.7392..1.8999, level_vbo_a=7.5583e-08..0.7387, level_vbo_b=4.1253e-08..0.7387, level_vco=1.1041..1.9, supply_late=-0.045226..-2.8807e-06, supply_early=-0.045226..-2.8807e-06, headroom_v=0.47185, headroom_drv_v=1.1064, vbd_v=1.2269, vtd_v=0.78453, vcd_v=1.7392, vbo_a_v=0.73869, vbo_b_v=0.7387, vco_v=1.1041, icc_ma=45.226, icc_drift_ua=0, icc_off_ma=0.0028807, headroom_lo_v=0.47462, headroom_drv_lo_v=1.1271, vtd_lo_v=0.76666, vbo_b_lo_v=5.3431e-08, vco_lo_v=1.1046, icc_lo_ma=31.324, icc_drift_lo_ua=0
bias ff_cold_slow_passives: room_a=0.41613..1.6888, room_b=0.41635..2.0316, room_d=1.2148..1.4029, level_vbd=1.2771..2.0987, level_vtd=0.19419..0.8713, level_vcd=1.9087..2.0997, level_vbo_a=2.3266e-08..0.85729, level_vbo_b=6.3615e-09..0.85728, level_vco=1.2386..2.1, supply_late=-0.040618..-6.2584e-06, supply_early=-0.040618..-6.2584e-06, headroom_v=0.41613, headroom_drv_v=1.2148, vbd_v=1.2771, vtd_v=0.8713, vcd_v=1.9087, vbo_a_v=0.85728, vbo_b_v=0.85728, vco_v=1.2386, icc_ma=40.618, icc_drift_ua=0, icc_off_ma=0.0062584, headroom_lo_v=0.41871, headroom_drv_lo_v=1.2174, vtd_lo_v=0.8599, vbo_b_lo_v=6.3615e-09, vco_lo_v=1.2387, icc_lo_ma=27.642, icc_drift_lo_ua=0
bias ss_hot_high_supply: room_a=0.63792..1.1881, room_b=0.64109..1.9811, room_d=1.2794..1.599, level_vbd=1.3578..2.0987, level_vtd=0.10164..0.81204, level_vcd=1.9169..2.0997, level_vbo_a=0.25668..0.75753, level_vbo_b=5.6754e-08..0.75758, level_vco=1.1574..2.0999, supply_late=-0.04265..-0.00030359, supply_early=-0.04265..-0.00030359, headroom_v=0.63792, headroom_drv_v=1.2794, vbd_v=1.3578, vtd_v=0.81204, vcd_v=1.9169, vbo_a_v=0.75752, vbo_b_v=0.75758, vco_v=1.1574, icc_ma=42.65, icc_drift_ua=0, icc_off_ma=0.30359, headroom_lo_v=0.64057, headroom_drv_lo_v=1.305, vtd_lo_v=0.78916, vbo_b_lo_v=5.6753e-08, vco_lo_v=1.1584, icc_lo_ma=29.409, icc_drift_lo_ua=0
driver ss_cold_fast_passives: vtd_v=0.89228, vbd_v=1.3131, vcd_v=1.7605, tail_idle_ma=4.3971, sdd11_6g_db=-10.283, sdd11_9g_db=-13.039, sdd11_12g_db=-14.72, gain_base_6g_db=-3.6069, gain_base_9g_db=-3.4539, gain_base_12g_db=-0.94829, gain_pa_6g_db=20.459, gain_pa_9g_db=21.915, gain_pa_12g_db=23.773, real_part=-4.7557e-11..1.1366e-09, imag_part=-2.224e-10..7.4127e-11, drive_current_9g_ma=3.0883, vbase_peak_9g_v=0.089171, isum_mean=0.0043102, drv_mean_ratio=0.98267, vbc_tail_v=0.46172, vbc_pair_v=0.65845, vbc_cascode_v=0.13916, stack_headroom_v=0.102, vbc_pair_end=0.64123, vbc_tail_end=0.44426, vbc_pair_settled_v=0.64123, vbc_tail_settled_v=0.44426, vcd_mean=1.7517..1.7603, vcd_end=1.7517, vcd_shift_mv=-8.818 and 16 more
driver ff_hot_low_supply: vtd_v=0.78453, vbd_v=1.2269, vcd_v=1.7392, tail_idle_ma=6.5132, sdd11_6g_db=-10.24, sdd11_9g_db=-13.013, sdd11_12g_db=-14.73, gain_base_6g_db=-3.1025, gain_base_9g_db=-2.6631, gain_base_12g_db=0.48389, gain_pa_6g_db=19.999, gain_pa_9g_db=21.891, gain_pa_12g_db=24.579, real_part=-6.6394e-11..1.5531e-09, imag_part=-2.8909e-10..9.8884e-11, drive_current_9g_ma=4.348, vbase_peak_9g_v=0.12431, isum_mean=0.0064418, drv_mean_ratio=0.99112, vbc_tail_v=0.32526, vbc_pair_v=0.48445, vbc_cascode_v=0.20305, stack_headroom_v=0.10725, vbc_pair_end=0.46585, vbc_tail_end=0.31522, vbc_pair_settled_v=0.46586, vbc_tail_settled_v=0.31522, vcd_mean=1.726..1.7388, vcd_end=1.726, vcd_shift_mv=-13.232 and 16 more
driver ff_cold_slow_passives: vtd_v=0.8713, vbd_v=1.2771, vcd_v=1.9087, tail_idle_ma=3.39, sdd11_6g_db=-12.253, sdd11_9g_db=-14.854, sdd11_12g_db=-16.326, gain_base_6g_db=-1.6698, gain_base_9g_db=-2.8726, gain_base_12g_db=1.2166, gain_pa_6g_db=24.977, gain_pa_9g_db=24.913, gain_pa_12g_db=28.967, real_part=-4.2096e-11..1.3977e-09, imag_part=-2.8451e-10..5.9836e-11, drive_current_9g_ma=2.4178, vbase_peak_9g_v=0.078349, isum_mean=0.0032972, drv_mean_ratio=0.97335, vbc_tail_v=0.45475, vbc_pair_v=0.44651, vbc_cascode_v=0.047084, stack_headroom_v=0.3057, vbc_pair_end=0.43296, vbc_tail_end=0.43333, vbc_pair_settled_v=0.43296, vbc_tail_settled_v=0.43333, vcd_mean=1.8977..1.9097, vcd_end=1.8977, vcd_shift_mv=-11.045 and 16 more
driver ss_hot_high_supply: vtd_v=0.81204, vbd_v=1.3578, vcd_v=1.9169, tail_idle_ma=6.2818, sdd11_6g_db=-12.114, sdd11_9g_db=-14.627, sdd11_12g_db=-15.992, gain_base_6g_db=-2.6811, gain_base_9g_db=-2.484, gain_base_12g_db=-2.0814, gain_pa_6g_db=19.989, gain_pa_9g_db=21.196, gain_pa_12g_db=21.248, real_part=-7.3973e-11..1.2529e-09, imag_part=-4.4943e-11..3.3846e-10, drive_current_9g_ma=4.2185, vbase_peak_9g_v=0.13553, isum_mean=0.0061533, drv_mean_ratio=0.98639, vbc_tail_v=0.24357, vbc_pair_v=0.48772, vbc_cascode_v=0.19779, stack_headroom_v=0.10398, vbc_pair_end=0.46755, vbc_tail_end=0.22806, vbc_pair_settled_v=0.46755, vbc_tail_settled_v=0.22806, vcd_mean=1.9051..1.9167, vcd_end=1.9051, vcd_shift_mv=-11.824 and 16 more
output ss_cold_fast_passives: vco_idle_v=1.2636, vbo_a_idle_v=0.865, vbo_b_idle_v=0.86502, zcm_max_0ph_ohm=4.2014, zcm_max_100ph_ohm=4.203, zcm_max_300ph_ohm=4.203, zcm_max_500ph_ohm=4.203, supply_resonance_ghz_vcc=1.0557, supply_resonance_q_vcc=0.22892, supply_peak_ohm_vcc=2.6391, supply_resonance_ghz_tap=0.79685, supply_resonance_q_tap=0.58906, supply_peak_ohm_tap=4.8922, pout_dbm=16.369, pdc_mw=149.39, pae_pct=26.898, vce_peak_v=2.6001, vce_cb_an_v=2.5356, vce_cb_ap_v=2.6001, vce_cb_bn_v=2.5349, vce_cb_bp_v=2.5981, vce_ce_an_v=0.5639, vce_ce_ap_v=0.5274, vce_ce_bn_v=0.5642, vce_ce_bp_v=0.5294, vcb_peak_v=1.8363, vcb_cb_an_v=1.7901, vcb_cb_ap_v=1.8363, vcb_cb_bn_v=1.7899, vcb_cb_bp_v=1.836 and 13 more
output ff_hot_low_supply: vco_idle_v=1.1041, vbo_a_idle_v=0.73869, vbo_b_idle_v=0.7387, zcm_max_0ph_ohm=4.2275, zcm_max_100ph_ohm=4.229, zcm_max_300ph_ohm=4.229, zcm_max_500ph_ohm=4.229, supply_resonance_ghz_vcc=1.0159, supply_resonance_q_vcc=0.25242, supply_peak_ohm_vcc=2.7119, supply_resonance_ghz_tap=0.78689, supply_resonance_q_tap=0.64236, supply_peak_ohm_tap=5.0657, pout_dbm=18.963, pdc_mw=209.4, pae_pct=36.104, vce_peak_v=2.9037, vce_cb_an_v=2.8577, vce_cb_ap_v=2.9037, vce_cb_bn_v=2.8573, vce_cb_bp_v=2.9015, vce_ce_an_v=0.5405, vce_ce_ap_v=0.5509, vce_ce_bn_v=0.5403, vce_ce_bp_v=0.5537, vcb_peak_v=2.2981, vcb_cb_an_v=2.2521, vcb_cb_ap_v=2.2981, vcb_cb_bn_v=2.2519, vcb_cb_bp_v=2.2978 and 13 more
output ff_cold_slow_passives: vco_idle_v=1.2386, vbo_a_idle_v=0.85728, vbo_b_idle_v=0.85728, zcm_max_0ph_ohm=4.419, zcm_max_100ph_ohm=4.4211, zcm_max_300ph_ohm=4.4212, zcm_max_500ph_ohm=4.4212, supply_resonance_ghz_vcc=0.98599, supply_resonance_q_vcc=0.29616, supply_peak_ohm_vcc=2.4839, supply_resonance_ghz_tap=0.82671, supply_resonance_q_tap=0.32813, supply_peak_ohm_tap=4.4542, pout_dbm=18.186, pdc_mw=202.76, pae_pct=30.924, vce_peak_v=2.9956, vce_cb_an_v=2.9519, vce_cb_ap_v=2.9956, vce_cb_bn_v=2.952, vce_cb_bp_v=2.9937, vce_ce_an_v=0.5916, vce_ce_ap_v=0.5475, vce_ce_bn_v=0.5918, vce_ce_bp_v=0.55, vcb_peak_v=2.2364, vcb_cb_an_v=2.1989, vcb_cb_ap_v=2.2364, vcb_cb_bn_v=2.1987, vcb_cb_bp_v=2.2362 and 13 more
output ss_hot_high_supply: vco_idle_v=1.1574, vbo_a_idle_v=0.75752, vbo_b_idle_v=0.75758, zcm_max_0ph_ohm=4.4087, zcm_max_100ph_ohm=4.4098, zcm_max_300ph_ohm=4.4098, zcm_max_500ph_ohm=4.4098, supply_resonance_ghz_vcc=0.98599, supply_resonance_q_vcc=0.302, supply_peak_ohm_vcc=2.5105, supply_resonance_ghz_tap=0.81676, supply_resonance_q_tap=0.36542, supply_peak_ohm_tap=4.4697, pout_dbm=17.362, pdc_mw=199.96, pae_pct=25.664, vce_peak_v=2.8106, vce_cb_an_v=2.7706, vce_cb_ap_v=2.8106, vce_cb_bn_v=2.7706, vce_cb_bp_v=2.8092, vce_ce_an_v=0.5478, vce_ce_ap_v=0.5302, vce_ce_bn_v=0.548, vce_ce_bp_v=0.5322, vcb_peak_v=2.1529, vcb_cb_an_v=2.1118, vcb_cb_ap_v=2.1529, vcb_cb_bn_v=2.1117, vcb_cb_bp_v=2.1527 and 13 more
Not a sign-off. Configured netlists; runs in build/crossings/spec
```
