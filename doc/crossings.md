# Crossings

From `make crossings`, schematic netlists, at ss_cold_fast_passives,ff_hot_low_supply,ff_cold_slow_passives,ss_hot_high_supply.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Small-signal gain, 6 to 12 GHz, high range | at least 15 | 16.543 | dB | ss_hot_high_supply | 16.543 | 21.772 | met on the schematic |
| Stability mu above 1, 0.1 to 30 GHz, differential input, high range | at least 1 | 1.0669 |  | ss_cold_fast_passives | 1.0669 | 1.0669 | met on the schematic |
| Stability mu above 1, 0.1 to 30 GHz, common-mode input, high range | at least 1 | 1.0669 |  | ss_cold_fast_passives | 1.0669 | 1.0669 | met on the schematic |
| Input reflection to 100 ohms differential, 6 to 12 GHz | at most -8 | -10.24 | dB | ff_hot_low_supply | -12.253 | -10.24 | met on the schematic (stretch) |
| Lower 3 dB edge of the small-signal gain | at most 5 | 8.061 | GHz | ff_cold_slow_passives | 5.554 | 8.061 | missed on the schematic (stretch) |
| Upper 3 dB edge of the small-signal gain | at least 13 | 12.197 | GHz | ss_hot_high_supply | 12.197 | 13.778 | missed on the schematic (stretch) |
| Drain-source voltage left to the PMOS feeds of the output reference branches | at least 0.15 | 0.19338 | V | ss_cold_fast_passives | 0.19338 | 0.63792 | met on the schematic |
| Drain-source voltage left to the PMOS feed of the driver reference branch | at least 0.15 | 1.0007 | V | ss_cold_fast_passives | 1.0007 | 1.2794 | met on the schematic |

Every figure that the benches printed:

```
sp_hi ss_cold_fast_passives: gain_min_db=17.803, gain_9g_db=18.483, sdd11_max_db=-10.284, mu_dd_min=1.0669, mu_dd_at_ghz=0.1, mu_cm_min=1.0669, mu_cm_at_ghz=0.1, f3db_low_ghz=5.833, f3db_high_ghz=13.271
sp_hi ff_hot_low_supply: gain_min_db=17.252, gain_9g_db=18.903, sdd11_max_db=-10.24, mu_dd_min=1.0669, mu_dd_at_ghz=0.1, mu_cm_min=1.0669, mu_cm_at_ghz=0.1, f3db_low_ghz=5.997, f3db_high_ghz=13.778
sp_hi ff_cold_slow_passives: gain_min_db=21.772, gain_9g_db=22.821, sdd11_max_db=-12.253, mu_dd_min=1.0669, mu_dd_at_ghz=0.1, mu_cm_min=1.0669, mu_cm_at_ghz=0.1, f3db_low_ghz=8.061, f3db_high_ghz=13.004
sp_hi ss_hot_high_supply: gain_min_db=16.543, gain_9g_db=18.213, sdd11_max_db=-12.116, mu_dd_min=1.0669, mu_dd_at_ghz=0.1, mu_cm_min=1.0669, mu_cm_at_ghz=0.1, f3db_low_ghz=5.554, f3db_high_ghz=12.197
bias ss_cold_fast_passives: room_a=0.19338..1.9, room_b=0.1938..1.9, room_d=1.0007..1.4088, level_vbd=1.3131..1.9, level_vtd=9.355e-06..0.89228, level_vcd=1.7605..1.9, level_vbo_a=1.3557e-08..0.86508, level_vbo_b=4.9877e-09..0.86502, level_vco=1.2636..1.9, supply_late=-0.035077..-1.5632e-06, supply_early=-0.035077..-1.5632e-06, headroom_v=0.19338, headroom_drv_v=1.0007, vbd_v=1.3131, vtd_v=0.89228, vcd_v=1.7605, vbo_a_v=0.865, vbo_b_v=0.86502, vco_v=1.2636, icc_ma=35.077, icc_drift_ua=0, icc_off_ma=0.0015632, headroom_lo_v=0.19547, headroom_drv_lo_v=1.0155, vtd_lo_v=0.87963, vbo_b_lo_v=4.9877e-09, vco_lo_v=1.264, icc_lo_ma=24.253, icc_drift_lo_ua=0
bias ff_hot_low_supply: room_a=0.47185..1.8546, room_b=0.47294..1.8546, room_d=1.1064..1.4534, level_vbd=1.2269..1.8997, level_vtd=0.023031..0.78453, level_vcd=1.7392..1.8999, level_vbo_a=7.5582e-08..0.7387, level_vbo_b=4.1254e-08..0.7387, level_vco=1.1041..1.9, supply_late=-0.045226..-2.8804e-06, supply_early=-0.045226..-2.8804e-06, headroom_v=0.47185, headroom_drv_v=1.1064, vbd_v=1.2269, vtd_v=0.78453, vcd_v=1.7392, vbo_a_v=0.73869, vbo_b_v=0.7387, vco_v=1.1041, icc_ma=45.226, icc_drift_ua=0, icc_off_ma=0.0028804, headroom_lo_v=0.47462, headroom_drv_lo_v=1.1271, vtd_lo_v=0.76666, vbo_b_lo_v=5.3328e-08, vco_lo_v=1.1046, icc_lo_ma=31.324, icc_drift_lo_ua=0
bias ff_cold_slow_passives: room_a=0.41613..1.6889, room_b=0.41635..2.0316, room_d=1.2148..1.403, level_vbd=1.2771..2.0987, level_vtd=0.19414..0.8713, level_vcd=1.9087..2.0997, level_vbo_a=2.3253e-08..0.85729, level_vbo_b=6.3734e-09..0.85728, level_vco=1.2386..2.1, supply_late=-0.040618..-6.2569e-06, supply_early=-0.040618..-6.2569e-06, headroom_v=0.41613, headroom_drv_v=1.2148, vbd_v=1.2771, vtd_v=0.8713, vcd_v=1.9087, vbo_a_v=0.85728, vbo_b_v=0.85728, vco_v=1.2386, icc_ma=40.618, icc_drift_ua=0, icc_off_ma=0.0062569, headroom_lo_v=0.41871, headroom_drv_lo_v=1.2174, vtd_lo_v=0.85991, vbo_b_lo_v=6.3734e-09, vco_lo_v=1.2387, icc_lo_ma=27.642, icc_drift_lo_ua=0
bias ss_hot_high_supply: room_a=0.63792..1.1881, room_b=0.64109..1.9811, room_d=1.2794..1.599, level_vbd=1.3578..2.0987, level_vtd=0.10162..0.81204, level_vcd=1.9169..2.0997, level_vbo_a=0.25666..0.75753, level_vbo_b=5.6902e-08..0.75758, level_vco=1.1574..2.0999, supply_late=-0.04265..-0.00030357, supply_early=-0.04265..-0.00030357, headroom_v=0.63792, headroom_drv_v=1.2794, vbd_v=1.3578, vtd_v=0.81204, vcd_v=1.9169, vbo_a_v=0.75752, vbo_b_v=0.75758, vco_v=1.1574, icc_ma=42.65, icc_drift_ua=-0.01, icc_off_ma=0.30357, headroom_lo_v=0.64057, headroom_drv_lo_v=1.305, vtd_lo_v=0.78917, vbo_b_lo_v=5.6902e-08, vco_lo_v=1.1584, icc_lo_ma=29.41, icc_drift_lo_ua=-0.01
driver ss_cold_fast_passives: vtd_v=0.89228, vbd_v=1.3131, vcd_v=1.7605, tail_idle_ma=4.3972, sdd11_6g_db=-10.284, sdd11_9g_db=-13.039, sdd11_12g_db=-14.725, gain_base_6g_db=-5.3206, gain_base_9g_db=-3.6637, gain_base_12g_db=-2.0627, gain_pa_6g_db=20.814, gain_pa_9g_db=21.493, gain_pa_12g_db=22.066, real_part=-4.5662e-11..1.0687e-09, imag_part=-5.8846e-11..5.9557e-11, drive_current_9g_ma=3.1137, vbase_peak_9g_v=0.085613, isum_mean=0.0042948, drv_mean_ratio=0.97912, vbc_tail_v=0.46173, vbc_pair_v=0.65713, vbc_cascode_v=0.17413, stack_headroom_v=0.10332, vbc_pair_end=0.63997, vbc_tail_end=0.44196, vbc_pair_settled_v=0.63997, vbc_tail_settled_v=0.44196, vcd_mean=1.7522..1.7603, vcd_end=1.7522, vcd_shift_mv=-8.267 and 16 more
driver ff_hot_low_supply: vtd_v=0.78453, vbd_v=1.2269, vcd_v=1.7392, tail_idle_ma=6.5134, sdd11_6g_db=-10.24, sdd11_9g_db=-13.013, sdd11_12g_db=-14.732, gain_base_6g_db=-4.9506, gain_base_9g_db=-2.5106, gain_base_12g_db=-0.58927, gain_pa_6g_db=20.262, gain_pa_9g_db=21.913, gain_pa_12g_db=22.993, real_part=-6.4593e-11..1.5005e-09, imag_part=-1.7003e-10..1.0707e-10, drive_current_9g_ma=4.382, vbase_peak_9g_v=0.12005, isum_mean=0.006427, drv_mean_ratio=0.98881, vbc_tail_v=0.32527, vbc_pair_v=0.484, vbc_cascode_v=0.25945, stack_headroom_v=0.1077, vbc_pair_end=0.46825, vbc_tail_end=0.31282, vbc_pair_settled_v=0.46825, vbc_tail_settled_v=0.31282, vcd_mean=1.726..1.7387, vcd_end=1.726, vcd_shift_mv=-13.164 and 16 more
driver ff_cold_slow_passives: vtd_v=0.8713, vbd_v=1.2771, vcd_v=1.9087, tail_idle_ma=3.3902, sdd11_6g_db=-12.255, sdd11_9g_db=-14.854, sdd11_12g_db=-16.328, gain_base_6g_db=-2.3066, gain_base_9g_db=-2.0393, gain_base_12g_db=0.32505, gain_pa_6g_db=25.619, gain_pa_9g_db=25.831, gain_pa_12g_db=27.215, real_part=-4.4124e-11..1.518e-09, imag_part=-4.2183e-11..2.3947e-10, drive_current_9g_ma=2.4387, vbase_peak_9g_v=0.083118, isum_mean=0.0032814, drv_mean_ratio=0.96865, vbc_tail_v=0.45475, vbc_pair_v=0.44184, vbc_cascode_v=0.077908, stack_headroom_v=0.3057, vbc_pair_end=0.42664, vbc_tail_end=0.43217, vbc_pair_settled_v=0.42664, vbc_tail_settled_v=0.43217, vcd_mean=1.8963..1.9097, vcd_end=1.8963, vcd_shift_mv=-12.375 and 16 more
driver ss_hot_high_supply: vtd_v=0.81204, vbd_v=1.3578, vcd_v=1.9169, tail_idle_ma=6.2821, sdd11_6g_db=-12.116, sdd11_9g_db=-14.626, sdd11_12g_db=-15.989, gain_base_6g_db=-3.5037, gain_base_9g_db=-2.4176, gain_base_12g_db=-2.3066, gain_pa_6g_db=20.371, gain_pa_9g_db=21.224, gain_pa_12g_db=20.042, real_part=-6.2523e-11..1.0609e-09, imag_part=-5.0896e-11..6.6773e-10, drive_current_9g_ma=4.2612, vbase_peak_9g_v=0.13419, isum_mean=0.0061345, drv_mean_ratio=0.98332, vbc_tail_v=0.24357, vbc_pair_v=0.48801, vbc_cascode_v=0.26308, stack_headroom_v=0.10369, vbc_pair_end=0.46733, vbc_tail_end=0.22583, vbc_pair_settled_v=0.46733, vbc_tail_settled_v=0.22583, vcd_mean=1.9054..1.9166, vcd_end=1.9053, vcd_shift_mv=-11.544 and 16 more
output ss_cold_fast_passives: vco_idle_v=1.2634, vbo_a_idle_v=0.86492, vbo_b_idle_v=0.86494, cascode_base_idle_ma=0.022524, vco_shunt_idle_ma=2.4752, zcm_max_0ph_ohm=4.345, zcm_max_100ph_ohm=4.3455, zcm_max_300ph_ohm=4.3455, zcm_max_500ph_ohm=4.3455, supply_resonance_ghz_vcc=1.0358, supply_resonance_q_vcc=0.26484, supply_peak_ohm_vcc=2.6868, supply_resonance_ghz_tap=0.79685, supply_resonance_q_tap=0.64239, supply_peak_ohm_tap=5.0067, real_part=-3.9887e-11..8.5682e-10, imag_part=-1.756e-11..3.2019e-10, mean_isup=0.079801, early_isup=0.079639, icb_driven=0.057112, ishunt_driven=2.4095, vco_mean=1.2605..1.2625, vco_end=1.2618, pout_dbm=13.925, pout_drift_db=0.020994, pdc_mw=121.22, pdc_drift_pct=0.25431, vbase_peak_v=0.078446, cm_over_dm_pct=1.3607, vco_shift_mv=-1.57 and 13 more
output ff_hot_low_supply: vco_idle_v=1.1039, vbo_a_idle_v=0.73868, vbo_b_idle_v=0.73869, cascode_base_idle_ma=0.0070989, vco_shunt_idle_ma=3.1158, zcm_max_0ph_ohm=4.3925, zcm_max_100ph_ohm=4.393, zcm_max_300ph_ohm=4.393, zcm_max_500ph_ohm=4.393, supply_resonance_ghz_vcc=0.99595, supply_resonance_q_vcc=0.2795, supply_peak_ohm_vcc=2.768, supply_resonance_ghz_tap=0.77694, supply_resonance_q_tap=0.71305, supply_peak_ohm_tap=5.1983, real_part=-6.2428e-11..1.4244e-09, imag_part=-2.4253e-11..5.2527e-10, mean_isup=0.11798, early_isup=0.11775, icb_driven=0.059202, ishunt_driven=2.9974, vco_mean=1.0928..1.1001, vco_end=1.0994, pout_dbm=18.324, pout_drift_db=0.011991, pdc_mw=193.75, pdc_drift_pct=0.21956, vbase_peak_v=0.12055, cm_over_dm_pct=1.2418, vco_shift_mv=-4.539 and 13 more
output ff_cold_slow_passives: vco_idle_v=1.2384, vbo_a_idle_v=0.85727, vbo_b_idle_v=0.85727, cascode_base_idle_ma=-0.012924, vco_shunt_idle_ma=2.8417, zcm_max_0ph_ohm=4.1752, zcm_max_100ph_ohm=4.1761, zcm_max_300ph_ohm=4.1761, zcm_max_500ph_ohm=4.1761, supply_resonance_ghz_vcc=0.97604, supply_resonance_q_vcc=0.32788, supply_peak_ohm_vcc=2.5366, supply_resonance_ghz_tap=0.81676, supply_resonance_q_tap=0.39884, supply_peak_ohm_tap=4.5051, real_part=-4.6409e-11..1.4729e-09, imag_part=-2.4838e-11..7.2294e-10, mean_isup=0.12768, early_isup=0.12694, icb_driven=-0.015466, ishunt_driven=2.7665, vco_mean=1.2284..1.2377, vco_end=1.2346, pout_dbm=19.407, pout_drift_db=0.041329, pdc_mw=234.53, pdc_drift_pct=0.66501, vbase_peak_v=0.094748, cm_over_dm_pct=0.87401, vco_shift_mv=-3.825 and 13 more
output ss_hot_high_supply: vco_idle_v=1.1571, vbo_a_idle_v=0.75751, vbo_b_idle_v=0.75757, cascode_base_idle_ma=0.038126, vco_shunt_idle_ma=3.0185, zcm_max_0ph_ohm=4.1643, zcm_max_100ph_ohm=4.165, zcm_max_300ph_ohm=4.1651, zcm_max_500ph_ohm=4.1651, supply_resonance_ghz_vcc=0.96608, supply_resonance_q_vcc=0.32436, supply_peak_ohm_vcc=2.5563, supply_resonance_ghz_tap=0.79685, supply_resonance_q_tap=0.44473, supply_peak_ohm_tap=4.5644, real_part=-6.3564e-11..1.0096e-09, imag_part=-4.2052e-11..7.0954e-10, mean_isup=0.10508, early_isup=0.10492, icb_driven=0.21993, ishunt_driven=2.814, vco_mean=1.1481..1.1498, vco_end=1.1485, pout_dbm=16.932, pout_drift_db=0.013503, pdc_mw=187.06, pdc_drift_pct=0.17558, vbase_peak_v=0.13719, cm_over_dm_pct=0.94547, vco_shift_mv=-8.597 and 13 more
Not a sign-off. Schematic of pa_bias, pa_driver, pa_interstage, pa_output, pa_balun; runs in build/crossings/spec
```
