# Crossings

From `make crossings`, extracted netlists of the output stage and bias block and schematics of the other blocks, at ss_cold_fast_passives,ff_hot_low_supply,ff_cold_slow_passives,ss_hot_high_supply.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Small-signal gain, 6 to 12 GHz, high range | at least 15 | 15.473 | dB | ss_hot_high_supply | 15.473 | 20.536 | met |
| Stability mu above 1, 0.1 to 30 GHz, differential input, high range | at least 1 | 0.9884 |  | ff_cold_slow_passives | 0.9884 | 1.0677 | missed |
| Stability mu above 1, 0.1 to 30 GHz, common-mode input, high range | at least 1 | 0.9885 |  | ff_cold_slow_passives | 0.9885 | 1.0677 | missed |
| Input reflection to 100 ohms differential, 6 to 12 GHz | at most -8 | -10.243 | dB | ff_hot_low_supply | -12.25 | -10.243 | met (stretch) |
| Lower 3 dB edge of the small-signal gain | at most 5 | 9.902 | GHz | ff_cold_slow_passives | 8.766 | 9.902 | missed (stretch) |
| Upper 3 dB edge of the small-signal gain | at least 13 | 12.321 | GHz | ss_hot_high_supply | 12.321 | 13.636 | missed (stretch) |
| Drain-source voltage left to the PMOS feeds of the output reference branches | at least 0.15 | 0.19327 | V | ss_cold_fast_passives | 0.19327 | 0.6383 | met |
| Drain-source voltage left to the PMOS feed of the driver reference branch | at least 0.15 | 1.0007 | V | ss_cold_fast_passives | 1.0007 | 1.279 | met |

Every figure that the benches printed:

```
sp_hi ss_cold_fast_passives: gain_min_db=17.739, gain_9g_db=19.403, sdd11_max_db=-10.281, mu_dd_min=1.0677, mu_dd_at_ghz=0.1, mu_cm_min=1.0677, mu_cm_at_ghz=0.1, f3db_low_ghz=8.766, f3db_high_ghz=12.987
sp_hi ff_hot_low_supply: gain_min_db=16.43, gain_9g_db=18.646, sdd11_max_db=-10.243, mu_dd_min=1.0677, mu_dd_at_ghz=0.1, mu_cm_min=1.0677, mu_cm_at_ghz=0.1, f3db_low_ghz=9.025, f3db_high_ghz=13.636
sp_hi ff_cold_slow_passives: gain_min_db=20.536, gain_9g_db=22.124, sdd11_max_db=-12.25, mu_dd_min=0.9884, mu_dd_at_ghz=11.377, mu_cm_min=0.9885, mu_cm_at_ghz=11.377, f3db_low_ghz=9.902, f3db_high_ghz=12.975
sp_hi ss_hot_high_supply: gain_min_db=15.473, gain_9g_db=17.562, sdd11_max_db=-12.121, mu_dd_min=1.0677, mu_dd_at_ghz=0.1, mu_cm_min=1.0677, mu_cm_at_ghz=0.1, f3db_low_ghz=9.102, f3db_high_ghz=12.321
bias ss_cold_fast_passives: room_a=0.19327..1.9, room_b=0.19372..1.9, room_d=1.0007..1.4088, level_vbd=1.3129..1.9, level_vtd=9.3578e-06..0.89223, level_vcd=1.7602..1.9, level_vbo_a=1.3557e-08..0.86508, level_vbo_b=8.2037e-09..0.86502, level_vco=1.4394..1.9, supply_late=-0.035477..-1.5632e-06, supply_early=-0.035477..-1.5632e-06, headroom_v=0.19327, headroom_drv_v=1.0007, vbd_v=1.3129, vtd_v=0.89223, vcd_v=1.7602, vbo_a_v=0.865, vbo_b_v=0.86502, vco_v=1.4394, icc_ma=35.477, icc_drift_ua=0, icc_off_ma=0.0015632, headroom_lo_v=0.19539, headroom_drv_lo_v=1.0155, vtd_lo_v=0.87957, vbo_b_lo_v=1.7988e-08, vco_lo_v=1.44, icc_lo_ma=24.491, icc_drift_lo_ua=0
bias ff_hot_low_supply: room_a=0.47177..1.8546, room_b=0.47294..1.8546, room_d=1.1064..1.4534, level_vbd=1.2271..1.8997, level_vtd=0.023034..0.78459, level_vcd=1.7394..1.8999, level_vbo_a=7.9204e-08..0.7387, level_vbo_b=4.1253e-08..0.7387, level_vco=1.3184..1.9, supply_late=-0.045141..-2.8807e-06, supply_early=-0.045141..-2.8807e-06, headroom_v=0.47177, headroom_drv_v=1.1064, vbd_v=1.2271, vtd_v=0.78459, vcd_v=1.7394, vbo_a_v=0.73869, vbo_b_v=0.7387, vco_v=1.3184, icc_ma=45.141, icc_drift_ua=0, icc_off_ma=0.0028807, headroom_lo_v=0.47455, headroom_drv_lo_v=1.127, vtd_lo_v=0.76672, vbo_b_lo_v=6.2232e-08, vco_lo_v=1.3191, icc_lo_ma=31.164, icc_drift_lo_ua=0
bias ff_cold_slow_passives: room_a=0.41596..1.6888, room_b=0.41621..2.0315, room_d=1.2147..1.4029, level_vbd=1.2769..2.0987, level_vtd=0.19419..0.8713, level_vcd=1.9085..2.0997, level_vbo_a=2.3266e-08..0.85729, level_vbo_b=1.6075e-08..0.85728, level_vco=1.4293..2.1, supply_late=-0.041305..-6.2584e-06, supply_early=-0.041305..-6.2584e-06, headroom_v=0.41596, headroom_drv_v=1.2147, vbd_v=1.2769, vtd_v=0.8713, vcd_v=1.9085, vbo_a_v=0.85728, vbo_b_v=0.85728, vco_v=1.4293, icc_ma=41.305, icc_drift_ua=0, icc_off_ma=0.0062584, headroom_lo_v=0.41859, headroom_drv_lo_v=1.2173, vtd_lo_v=0.85989, vbo_b_lo_v=3.8911e-08, vco_lo_v=1.4296, icc_lo_ma=28.114, icc_drift_lo_ua=0
bias ss_hot_high_supply: room_a=0.6383..1.1881, room_b=0.64111..1.9812, room_d=1.279..1.599, level_vbd=1.3586..2.0987, level_vtd=0.10164..0.8125, level_vcd=1.9181..2.0997, level_vbo_a=0.25668..0.75753, level_vbo_b=1.1383e-07..0.75758, level_vco=1.3969..2.0999, supply_late=-0.042426..-0.00030359, supply_early=-0.042426..-0.00030359, headroom_v=0.6383, headroom_drv_v=1.279, vbd_v=1.3586, vtd_v=0.8125, vcd_v=1.9181, vbo_a_v=0.75752, vbo_b_v=0.75758, vco_v=1.3969, icc_ma=42.426, icc_drift_ua=0, icc_off_ma=0.30359, headroom_lo_v=0.64094, headroom_drv_lo_v=1.3046, vtd_lo_v=0.78958, vbo_b_lo_v=1.1383e-07, vco_lo_v=1.3987, icc_lo_ma=29.181, icc_drift_lo_ua=0
driver ss_cold_fast_passives: vtd_v=0.89223, vbd_v=1.3129, vcd_v=1.7602, tail_idle_ma=4.6866, sdd11_6g_db=-10.28, sdd11_9g_db=-13.033, sdd11_12g_db=-14.712, gain_base_6g_db=-3.3208, gain_base_9g_db=-3.0884, gain_base_12g_db=-0.17452, gain_pa_6g_db=20.75, gain_pa_9g_db=22.413, gain_pa_12g_db=24.578, real_part=-5.0488e-11..1.2675e-09, imag_part=-1.7419e-10..7.6916e-11, drive_current_9g_ma=3.2649, vbase_peak_9g_v=0.094501, isum_mean=0.0045698, drv_mean_ratio=0.9775, vbc_tail_v=0.46384, vbc_pair_v=0.66156, vbc_cascode_v=0.14862, stack_headroom_v=0.098887, vbc_pair_end=0.64343, vbc_tail_end=0.44761, vbc_pair_settled_v=0.64343, vbc_tail_settled_v=0.44761, vcd_mean=1.7502..1.7601, vcd_end=1.7502, vcd_shift_mv=-10.035 and 16 more
driver ff_hot_low_supply: vtd_v=0.78459, vbd_v=1.2271, vcd_v=1.7394, tail_idle_ma=6.1701, sdd11_6g_db=-10.243, sdd11_9g_db=-13.018, sdd11_12g_db=-14.743, gain_base_6g_db=-3.6899, gain_base_9g_db=-3.0649, gain_base_12g_db=0.4651, gain_pa_6g_db=19.44, gain_pa_9g_db=21.656, gain_pa_12g_db=24.623, real_part=-6.3092e-11..1.4629e-09, imag_part=-3.1206e-10..9.6657e-11, drive_current_9g_ma=4.1029, vbase_peak_9g_v=0.1178, isum_mean=0.0060835, drv_mean_ratio=0.98803, vbc_tail_v=0.32298, vbc_pair_v=0.47971, vbc_cascode_v=0.17274, stack_headroom_v=0.11199, vbc_pair_end=0.46325, vbc_tail_end=0.31298, vbc_pair_settled_v=0.46325, vbc_tail_settled_v=0.31298, vcd_mean=1.7264..1.7391, vcd_end=1.7264, vcd_shift_mv=-12.98 and 16 more
driver ff_cold_slow_passives: vtd_v=0.8713, vbd_v=1.2769, vcd_v=1.9085, tail_idle_ma=3.5499, sdd11_6g_db=-12.251, sdd11_9g_db=-14.849, sdd11_12g_db=-16.32, gain_base_6g_db=-1.1132, gain_base_9g_db=-2.8129, gain_base_12g_db=1.9107, gain_pa_6g_db=25.666, gain_pa_9g_db=25.134, gain_pa_12g_db=29.733, real_part=-5.4302e-11..1.5354e-09, imag_part=-1.8198e-10..3.3606e-10, drive_current_9g_ma=2.5341, vbase_peak_9g_v=0.084195, isum_mean=0.0034297, drv_mean_ratio=0.96685, vbc_tail_v=0.45603, vbc_pair_v=0.44743, vbc_cascode_v=0.056158, stack_headroom_v=0.30442, vbc_pair_end=0.43325, vbc_tail_end=0.43716, vbc_pair_settled_v=0.43325, vbc_tail_settled_v=0.43717, vcd_mean=1.8951..1.9096, vcd_end=1.8951, vcd_shift_mv=-13.452 and 16 more
driver ss_hot_high_supply: vtd_v=0.8125, vbd_v=1.3586, vcd_v=1.9181, tail_idle_ma=5.8033, sdd11_6g_db=-12.121, sdd11_9g_db=-14.64, sdd11_12g_db=-16.014, gain_base_6g_db=-2.6355, gain_base_9g_db=-3.2402, gain_base_12g_db=-1.5455, gain_pa_6g_db=20.155, gain_pa_9g_db=20.572, gain_pa_12g_db=21.817, real_part=-6.6302e-11..1.2078e-09, imag_part=-4.9476e-11..2.3632e-10, drive_current_9g_ma=3.8636, vbase_peak_9g_v=0.1216, isum_mean=0.0056593, drv_mean_ratio=0.98191, vbc_tail_v=0.23956, vbc_pair_v=0.48054, vbc_cascode_v=0.13598, stack_headroom_v=0.11116, vbc_pair_end=0.46155, vbc_tail_end=0.22197, vbc_pair_settled_v=0.46155, vbc_tail_settled_v=0.22197, vcd_mean=1.9076..1.918, vcd_end=1.9076, vcd_shift_mv=-10.466 and 16 more
output ss_cold_fast_passives: vco_idle_v=1.4393, vbo_a_idle_v=0.865, vbo_b_idle_v=0.86502, zcm_max_0ph_ohm=4.2051, zcm_max_100ph_ohm=4.2071, zcm_max_300ph_ohm=4.2071, zcm_max_500ph_ohm=4.2071, supply_resonance_ghz_vcc=1.0855, supply_resonance_q_vcc=0.216, supply_peak_ohm_vcc=2.5872, supply_resonance_ghz_tap=0.8068, supply_resonance_q_tap=0.55172, supply_peak_ohm_tap=4.8147, pout_dbm=17.164, pdc_mw=161.79, pae_pct=30.216, vce_peak_v=2.4412, vce_cb_an_v=2.4188, vce_cb_ap_v=2.4412, vce_cb_bn_v=2.4184, vce_cb_bp_v=2.4387, vce_ce_an_v=0.789, vce_ce_ap_v=0.7746, vce_ce_bn_v=0.7898, vce_ce_bp_v=0.7762, vcb_peak_v=1.6896, vcb_cb_an_v=1.6707, vcb_cb_ap_v=1.6896, vcb_cb_bn_v=1.6704, vcb_cb_bp_v=1.6893 and 13 more
output ff_hot_low_supply: vco_idle_v=1.3183, vbo_a_idle_v=0.73869, vbo_b_idle_v=0.7387, zcm_max_0ph_ohm=4.2298, zcm_max_100ph_ohm=4.2483, zcm_max_300ph_ohm=4.2441, zcm_max_500ph_ohm=4.2433, supply_resonance_ghz_vcc=1.0358, supply_resonance_q_vcc=0.24137, supply_peak_ohm_vcc=2.6693, supply_resonance_ghz_tap=0.78689, supply_resonance_q_tap=0.63475, supply_peak_ohm_tap=4.9999, pout_dbm=18.421, pdc_mw=207.41, pae_pct=31.99, vce_peak_v=2.576, vce_cb_an_v=2.5507, vce_cb_ap_v=2.576, vce_cb_bn_v=2.55, vce_cb_bp_v=2.5699, vce_ce_an_v=0.807, vce_ce_ap_v=0.8491, vce_ce_bn_v=0.8081, vce_ce_bp_v=0.8512, vcb_peak_v=2.0088, vcb_cb_an_v=1.9789, vcb_cb_ap_v=2.0088, vcb_cb_bn_v=1.9786, vcb_cb_bp_v=2.0085 and 13 more
output ff_cold_slow_passives: vco_idle_v=1.4291, vbo_a_idle_v=0.85728, vbo_b_idle_v=0.85728, zcm_max_0ph_ohm=4.4579, zcm_max_100ph_ohm=4.4608, zcm_max_300ph_ohm=4.4609, zcm_max_500ph_ohm=4.4609, supply_resonance_ghz_vcc=0.99595, supply_resonance_q_vcc=0.28865, supply_peak_ohm_vcc=2.4514, supply_resonance_ghz_tap=0.83667, supply_resonance_q_tap=0.30061, supply_peak_ohm_tap=4.4625, pout_dbm=19.03, pdc_mw=229.96, pae_pct=33.408, vce_peak_v=2.859, vce_cb_an_v=2.8468, vce_cb_ap_v=2.859, vce_cb_bn_v=2.846, vce_cb_bp_v=2.8516, vce_ce_an_v=0.8589, vce_ce_ap_v=0.8794, vce_ce_bn_v=0.86, vce_ce_bp_v=0.8806, vcb_peak_v=2.1728, vcb_cb_an_v=2.1613, vcb_cb_ap_v=2.1728, vcb_cb_bn_v=2.161, vcb_cb_bp_v=2.1724 and 13 more
output ss_hot_high_supply: vco_idle_v=1.3967, vbo_a_idle_v=0.75752, vbo_b_idle_v=0.75758, zcm_max_0ph_ohm=4.4192, zcm_max_100ph_ohm=4.4207, zcm_max_300ph_ohm=4.4208, zcm_max_500ph_ohm=4.4208, supply_resonance_ghz_vcc=0.99595, supply_resonance_q_vcc=0.2937, supply_peak_ohm_vcc=2.4945, supply_resonance_ghz_tap=0.82671, supply_resonance_q_tap=0.34085, supply_peak_ohm_tap=4.4477, pout_dbm=16.901, pdc_mw=187.86, pae_pct=24.393, vce_peak_v=2.5045, vce_cb_an_v=2.482, vce_cb_ap_v=2.5045, vce_cb_bn_v=2.4819, vce_cb_bp_v=2.5028, vce_ce_an_v=0.8114, vce_ce_ap_v=0.7809, vce_ce_bn_v=0.8116, vce_ce_bp_v=0.7826, vcb_peak_v=1.8491, vcb_cb_an_v=1.826, vcb_cb_ap_v=1.8491, vcb_cb_bn_v=1.8258, vcb_cb_bp_v=1.8488 and 13 more
Not a sign-off. Configured netlists; runs in build/crossings/spec
```
