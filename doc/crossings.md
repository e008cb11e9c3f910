# Crossings

From `make crossings`, extracted netlists of the output stage and bias block and schematics of the other blocks, at ss_cold_fast_passives,ff_hot_low_supply,ff_cold_slow_passives,ss_hot_high_supply.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Small-signal gain, 6 to 12 GHz, high range | at least 15 | 15.478 | dB | ss_hot_high_supply | 15.478 | 20.58 | met |
| Stability mu above 1, 0.1 to 30 GHz, differential input, high range | at least 1 | 0.9882 |  | ff_cold_slow_passives | 0.9882 | 1.0677 | missed |
| Stability mu above 1, 0.1 to 30 GHz, common-mode input, high range | at least 1 | 0.9883 |  | ff_cold_slow_passives | 0.9883 | 1.0677 | missed |
| Input reflection to 100 ohms differential, 6 to 12 GHz | at most -8 | -10.243 | dB | ff_hot_low_supply | -12.25 | -10.243 | met (stretch) |
| Lower 3 dB edge of the small-signal gain | at most 5 | 9.88 | GHz | ff_cold_slow_passives | 8.682 | 9.88 | missed (stretch) |
| Upper 3 dB edge of the small-signal gain | at least 13 | 12.269 | GHz | ss_hot_high_supply | 12.269 | 13.584 | missed (stretch) |
| Drain-source voltage left to the PMOS feeds of the output reference branches | at least 0.15 | 0.19338 | V | ss_cold_fast_passives | 0.19338 | 0.6379 | met |
| Drain-source voltage left to the PMOS feed of the driver reference branch | at least 0.15 | 1.0008 | V | ss_cold_fast_passives | 1.0008 | 1.2791 | met |

Every figure that the benches printed:

```
sp_hi ss_cold_fast_passives: gain_min_db=17.685, gain_9g_db=19.435, sdd11_max_db=-10.281, mu_dd_min=1.0677, mu_dd_at_ghz=0.1, mu_cm_min=1.0677, mu_cm_at_ghz=0.1, f3db_low_ghz=8.682, f3db_high_ghz=12.976
sp_hi ff_hot_low_supply: gain_min_db=16.368, gain_9g_db=18.653, sdd11_max_db=-10.243, mu_dd_min=1.0677, mu_dd_at_ghz=0.1, mu_cm_min=1.0677, mu_cm_at_ghz=0.1, f3db_low_ghz=8.936, f3db_high_ghz=13.584
sp_hi ff_cold_slow_passives: gain_min_db=20.58, gain_9g_db=22.141, sdd11_max_db=-12.25, mu_dd_min=0.9882, mu_dd_at_ghz=11.37, mu_cm_min=0.9883, mu_cm_at_ghz=11.37, f3db_low_ghz=9.88, f3db_high_ghz=12.964
sp_hi ss_hot_high_supply: gain_min_db=15.478, gain_9g_db=17.583, sdd11_max_db=-12.121, mu_dd_min=1.0677, mu_dd_at_ghz=0.1, mu_cm_min=1.0677, mu_cm_at_ghz=0.1, f3db_low_ghz=9.057, f3db_high_ghz=12.269
bias ss_cold_fast_passives: room_a=0.19338..1.9, room_b=0.19383..1.9, room_d=1.0008..1.4088, level_vbd=1.313..1.9, level_vtd=9.3579e-06..0.89223, level_vcd=1.7603..1.9, level_vbo_a=1.3557e-08..0.86508, level_vbo_b=5.5655e-09..0.86502, level_vco=1.4168..1.9, supply_late=-0.034937..-1.5632e-06, supply_early=-0.034937..-1.5632e-06, headroom_v=0.19338, headroom_drv_v=1.0008, vbd_v=1.313, vtd_v=0.89223, vcd_v=1.7603, vbo_a_v=0.865, vbo_b_v=0.86502, vco_v=1.4168, icc_ma=34.937, icc_drift_ua=0, icc_off_ma=0.0015632, headroom_lo_v=0.19549, headroom_drv_lo_v=1.0156, vtd_lo_v=0.87957, vbo_b_lo_v=5.5655e-09, vco_lo_v=1.4174, icc_lo_ma=23.96, icc_drift_lo_ua=0
bias ff_hot_low_supply: room_a=0.47189..1.8546, room_b=0.47306..1.8546, room_d=1.1065..1.4534, level_vbd=1.2272..1.8997, level_vtd=0.023034..0.78459, level_vcd=1.7395..1.8999, level_vbo_a=7.5586e-08..0.7387, level_vbo_b=4.1254e-08..0.7387, level_vco=1.2368..1.9, supply_late=-0.044572..-2.8807e-06, supply_early=-0.044572..-2.8807e-06, headroom_v=0.47189, headroom_drv_v=1.1065, vbd_v=1.2272, vtd_v=0.78459, vcd_v=1.7395, vbo_a_v=0.73869, vbo_b_v=0.7387, vco_v=1.2368, icc_ma=44.572, icc_drift_ua=0, icc_off_ma=0.0028807, headroom_lo_v=0.47466, headroom_drv_lo_v=1.1272, vtd_lo_v=0.76672, vbo_b_lo_v=5.3981e-08, vco_lo_v=1.2374, icc_lo_ma=30.652, icc_drift_lo_ua=0
bias ff_cold_slow_passives: room_a=0.41611..1.6888, room_b=0.41635..2.0316, room_d=1.2148..1.4029, level_vbd=1.277..2.0987, level_vtd=0.19419..0.8713, level_vcd=1.9087..2.0997, level_vbo_a=2.3266e-08..0.85729, level_vbo_b=7.2165e-09..0.85728, level_vco=1.3964..2.1, supply_late=-0.040604..-6.2584e-06, supply_early=-0.040604..-6.2584e-06, headroom_v=0.41611, headroom_drv_v=1.2148, vbd_v=1.277, vtd_v=0.8713, vcd_v=1.9087, vbo_a_v=0.85728, vbo_b_v=0.85728, vco_v=1.3964, icc_ma=40.605, icc_drift_ua=0, icc_off_ma=0.0062584, headroom_lo_v=0.41874, headroom_drv_lo_v=1.2174, vtd_lo_v=0.85989, vbo_b_lo_v=7.2165e-09, vco_lo_v=1.3966, icc_lo_ma=27.443, icc_drift_lo_ua=0
bias ss_hot_high_supply: room_a=0.6379..1.1881, room_b=0.64123..1.9813, room_d=1.2791..1.599, level_vbd=1.3587..2.0987, level_vtd=0.10164..0.8125, level_vcd=1.9182..2.0997, level_vbo_a=0.25668..0.75752, level_vbo_b=5.7194e-08..0.75758, level_vco=1.3002..2.0999, supply_late=-0.041871..-0.00030359, supply_early=-0.041871..-0.00030359, headroom_v=0.6379, headroom_drv_v=1.2791, vbd_v=1.3587, vtd_v=0.8125, vcd_v=1.9182, vbo_a_v=0.75751, vbo_b_v=0.75758, vco_v=1.3002, icc_ma=41.871, icc_drift_ua=-0.01, icc_off_ma=0.30359, headroom_lo_v=0.64053, headroom_drv_lo_v=1.3047, vtd_lo_v=0.78958, vbo_b_lo_v=5.7194e-08, vco_lo_v=1.3019, icc_lo_ma=28.676, icc_drift_lo_ua=0
driver ss_cold_fast_passives: vtd_v=0.89223, vbd_v=1.313, vcd_v=1.7603, tail_idle_ma=4.6866, sdd11_6g_db=-10.28, sdd11_9g_db=-13.033, sdd11_12g_db=-14.712, gain_base_6g_db=-3.3189, gain_base_9g_db=-3.0879, gain_base_12g_db=-0.2011, gain_pa_6g_db=20.696, gain_pa_9g_db=22.445, gain_pa_12g_db=24.524, real_part=-5.0483e-11..1.2743e-09, imag_part=-1.7811e-10..7.7263e-11, drive_current_9g_ma=3.2642, vbase_peak_9g_v=0.094474, isum_mean=0.0045697, drv_mean_ratio=0.97748, vbc_tail_v=0.46374, vbc_pair_v=0.66154, vbc_cascode_v=0.14788, stack_headroom_v=0.098909, vbc_pair_end=0.64375, vbc_tail_end=0.44738, vbc_pair_settled_v=0.64375, vbc_tail_settled_v=0.44738, vcd_mean=1.7503..1.7602, vcd_end=1.7503, vcd_shift_mv=-10.028 and 16 more
driver ff_hot_low_supply: vtd_v=0.78459, vbd_v=1.2272, vcd_v=1.7395, tail_idle_ma=6.17, sdd11_6g_db=-10.243, sdd11_9g_db=-13.018, sdd11_12g_db=-14.742, gain_base_6g_db=-3.6607, gain_base_9g_db=-3.0638, gain_base_12g_db=0.42204, gain_pa_6g_db=19.378, gain_pa_9g_db=21.664, gain_pa_12g_db=24.531, real_part=-6.3154e-11..1.5148e-09, imag_part=-3.103e-10..9.9199e-11, drive_current_9g_ma=4.1031, vbase_peak_9g_v=0.1179, isum_mean=0.0060845, drv_mean_ratio=0.98819, vbc_tail_v=0.32287, vbc_pair_v=0.47972, vbc_cascode_v=0.17364, stack_headroom_v=0.11198, vbc_pair_end=0.46392, vbc_tail_end=0.31276, vbc_pair_settled_v=0.46392, vbc_tail_settled_v=0.31276, vcd_mean=1.7265..1.7392, vcd_end=1.7265, vcd_shift_mv=-12.997 and 16 more
driver ff_cold_slow_passives: vtd_v=0.8713, vbd_v=1.277, vcd_v=1.9087, tail_idle_ma=3.5499, sdd11_6g_db=-12.251, sdd11_9g_db=-14.849, sdd11_12g_db=-16.32, gain_base_6g_db=-1.1151, gain_base_9g_db=-2.8041, gain_base_12g_db=1.8807, gain_pa_6g_db=25.682, gain_pa_9g_db=25.152, gain_pa_12g_db=29.667, real_part=-5.3152e-11..1.5725e-09, imag_part=-1.8657e-10..3.0221e-10, drive_current_9g_ma=2.5344, vbase_peak_9g_v=0.084335, isum_mean=0.0034289, drv_mean_ratio=0.96663, vbc_tail_v=0.45589, vbc_pair_v=0.44703, vbc_cascode_v=0.058038, stack_headroom_v=0.30456, vbc_pair_end=0.43269, vbc_tail_end=0.43706, vbc_pair_settled_v=0.43268, vbc_tail_settled_v=0.43706, vcd_mean=1.8951..1.9098, vcd_end=1.8951, vcd_shift_mv=-13.565 and 16 more
driver ss_hot_high_supply: vtd_v=0.8125, vbd_v=1.3587, vcd_v=1.9182, tail_idle_ma=5.8032, sdd11_6g_db=-12.121, sdd11_9g_db=-14.64, sdd11_12g_db=-16.014, gain_base_6g_db=-2.6837, gain_base_9g_db=-3.2065, gain_base_12g_db=-1.7294, gain_pa_6g_db=20.109, gain_pa_9g_db=20.593, gain_pa_12g_db=21.585, real_part=-6.7027e-11..1.1998e-09, imag_part=-4.7298e-11..2.396e-10, drive_current_9g_ma=3.868, vbase_peak_9g_v=0.1222, isum_mean=0.0056628, drv_mean_ratio=0.98252, vbc_tail_v=0.23945, vbc_pair_v=0.4805, vbc_cascode_v=0.13899, stack_headroom_v=0.1112, vbc_pair_end=0.4616, vbc_tail_end=0.22177, vbc_pair_settled_v=0.4616, vbc_tail_settled_v=0.22177, vcd_mean=1.9077..1.9181, vcd_end=1.9077, vcd_shift_mv=-10.421 and 16 more
output ss_cold_fast_passives: vco_idle_v=1.4168, vbo_a_idle_v=0.865, vbo_b_idle_v=0.86502, zcm_max_0ph_ohm=4.2114, zcm_max_100ph_ohm=4.2131, zcm_max_300ph_ohm=4.2131, zcm_max_500ph_ohm=4.2131, supply_resonance_ghz_vcc=1.0855, supply_resonance_q_vcc=0.21808, supply_peak_ohm_vcc=2.6036, supply_resonance_ghz_tap=0.8068, supply_resonance_q_tap=0.56119, supply_peak_ohm_tap=4.8354, pout_dbm=17.224, pdc_mw=160.63, pae_pct=30.881, vce_peak_v=2.4852, vce_cb_an_v=2.4652, vce_cb_ap_v=2.4852, vce_cb_bn_v=2.4648, vce_cb_bp_v=2.4828, vce_ce_an_v=0.7723, vce_ce_ap_v=0.7509, vce_ce_bn_v=0.7727, vce_ce_bp_v=0.7518, vcb_peak_v=1.734, vcb_cb_an_v=1.7224, vcb_cb_ap_v=1.734, vcb_cb_bn_v=1.7222, vcb_cb_bp_v=1.7337 and 13 more
output ff_hot_low_supply: vco_idle_v=1.2368, vbo_a_idle_v=0.73869, vbo_b_idle_v=0.7387, zcm_max_0ph_ohm=4.2358, zcm_max_100ph_ohm=4.2375, zcm_max_300ph_ohm=4.2375, zcm_max_500ph_ohm=4.2375, supply_resonance_ghz_vcc=1.0358, supply_resonance_q_vcc=0.24371, supply_peak_ohm_vcc=2.6861, supply_resonance_ghz_tap=0.78689, supply_resonance_q_tap=0.64336, supply_peak_ohm_tap=5.0253, pout_dbm=18.711, pdc_mw=206.55, pae_pct=34.448, vce_peak_v=2.736, vce_cb_an_v=2.6934, vce_cb_ap_v=2.736, vce_cb_bn_v=2.6931, vce_cb_bp_v=2.7316, vce_ce_an_v=0.7207, vce_ce_ap_v=0.7272, vce_ce_bn_v=0.7208, vce_ce_bp_v=0.7288, vcb_peak_v=2.16, vcb_cb_an_v=2.1173, vcb_cb_ap_v=2.16, vcb_cb_bn_v=2.1171, vcb_cb_bp_v=2.1597 and 13 more
output ff_cold_slow_passives: vco_idle_v=1.3964, vbo_a_idle_v=0.85728, vbo_b_idle_v=0.85728, zcm_max_0ph_ohm=4.4319, zcm_max_100ph_ohm=4.4341, zcm_max_300ph_ohm=4.4342, zcm_max_500ph_ohm=4.4342, supply_resonance_ghz_vcc=0.99595, supply_resonance_q_vcc=0.29009, supply_peak_ohm_vcc=2.4645, supply_resonance_ghz_tap=0.83667, supply_resonance_q_tap=0.30579, supply_peak_ohm_tap=4.4639, pout_dbm=19.191, pdc_mw=229.64, pae_pct=34.769, vce_peak_v=2.9453, vce_cb_an_v=2.9329, vce_cb_ap_v=2.9453, vce_cb_bn_v=2.9324, vce_cb_bp_v=2.9385, vce_ce_an_v=0.8227, vce_ce_ap_v=0.8385, vce_ce_bn_v=0.8231, vce_ce_bp_v=0.8398, vcb_peak_v=2.2543, vcb_cb_an_v=2.2448, vcb_cb_ap_v=2.2543, vcb_cb_bn_v=2.2445, vcb_cb_bp_v=2.2539 and 13 more
output ss_hot_high_supply: vco_idle_v=1.3002, vbo_a_idle_v=0.75751, vbo_b_idle_v=0.75758, zcm_max_0ph_ohm=4.4167, zcm_max_100ph_ohm=4.4179, zcm_max_300ph_ohm=4.4179, zcm_max_500ph_ohm=4.4179, supply_resonance_ghz_vcc=0.99595, supply_resonance_q_vcc=0.29678, supply_peak_ohm_vcc=2.5059, supply_resonance_ghz_tap=0.82671, supply_resonance_q_tap=0.34499, supply_peak_ohm_tap=4.4623, pout_dbm=16.85, pdc_mw=186.24, pae_pct=24.302, vce_peak_v=2.6475, vce_cb_an_v=2.5721, vce_cb_ap_v=2.6475, vce_cb_bn_v=2.5716, vce_cb_bp_v=2.6461, vce_ce_an_v=0.7136, vce_ce_ap_v=0.6756, vce_ce_bn_v=0.7138, vce_ce_bp_v=0.6774, vcb_peak_v=1.9981, vcb_cb_an_v=1.9422, vcb_cb_ap_v=1.9981, vcb_cb_bn_v=1.9419, vcb_cb_bp_v=1.9978 and 13 more
Not a sign-off. Configured netlists; runs in build/crossings/spec
```
