Made by 'make power-down-crossings' at commit 30b9892 on 2026-12-24.
gilbert_core and rf_balun are simulated from their extracted layouts, the other blocks from
their schematics; signoff's lines say 'schematic' for such a mixed run.

```
standby ss_3v6_cold: enable_ua=3.965e-05, sw_bias_ua=5.998e-07, sw_rf_ua=1.097e-06, sw_lo_ua=7.319e-07, sw_core_ua=1.625e-06, pads_and_wires_ua=1.367e-14, vbe_max_v=0.1159, vbc_max_v=0.03767, lv_gate_max_v=0.06904, lv_junction_max_v=0.07743, hv_max_v=3.6, hv_gate_max_v=3.6, hv_junction_max_v=3.6, vce_max_v=0.1159, mos_max_v=0.07743, idd_ua=4.37e-05
standby ff_3v0_hot: enable_ua=0.6255, sw_bias_ua=0.02655, sw_rf_ua=0.04867, sw_lo_ua=0.03245, sw_core_ua=0.07227, pads_and_wires_ua=1.059e-16, vbe_max_v=0.1433, vbc_max_v=0.04607, lv_gate_max_v=0.0777, lv_junction_max_v=0.09381, hv_max_v=3.003, hv_gate_max_v=3.003, hv_junction_max_v=3, vce_max_v=0.1433, mos_max_v=0.09381, idd_ua=0.8055
standby ss_3v0_hot: enable_ua=0.02375, sw_bias_ua=0.002208, sw_rf_ua=0.004048, sw_lo_ua=0.002699, sw_core_ua=0.006011, pads_and_wires_ua=-2.25e-16, vbe_max_v=0.1255, vbc_max_v=0.04061, lv_gate_max_v=0.07295, lv_junction_max_v=0.08381, hv_max_v=3.001, hv_gate_max_v=3.001, hv_junction_max_v=3, vce_max_v=0.1256, mos_max_v=0.08381, idd_ua=0.03871
standby ss_fast_passives_cold: enable_ua=2.504e-05, sw_bias_ua=4.753e-08, sw_rf_ua=8.367e-08, sw_lo_ua=5.728e-08, sw_core_ua=1.237e-07, pads_and_wires_ua=-1.027e-16, vbe_max_v=0.1376, vbc_max_v=0.04478, lv_gate_max_v=0.08237, lv_junction_max_v=0.09167, hv_max_v=3, hv_gate_max_v=3, hv_junction_max_v=3, vce_max_v=0.1376, mos_max_v=0.09167, idd_ua=2.535e-05
standby ff_slow_passives_hot: enable_ua=0.8515, sw_bias_ua=0.03949, sw_rf_ua=0.0724, sw_lo_ua=0.04827, sw_core_ua=0.1075, pads_and_wires_ua=1.334e-14, vbe_max_v=0.1238, vbc_max_v=0.03992, lv_gate_max_v=0.0664, lv_junction_max_v=0.08135, hv_max_v=3.603, hv_gate_max_v=3.603, hv_junction_max_v=3.6, vce_max_v=0.1239, mos_max_v=0.08135, idd_ua=1.119
wakeup ss_3v6_cold: inrush_peak_ma=153.26, inrush_charge_nc=1.0141, wake_ns=64.109, vce_max_v=1.5195, mos_max_v=1.6154, hv_max_v=3.8222
wakeup ff_3v0_hot: inrush_peak_ma=98.056, inrush_charge_nc=0.62113, wake_ns=50.798, vce_max_v=1.2336, mos_max_v=1.1359, hv_max_v=3.1605
wakeup ss_3v0_hot: inrush_peak_ma=91.76, inrush_charge_nc=0.73019, wake_ns=62.659, vce_max_v=1.2888, mos_max_v=1.1565, hv_max_v=3.1658
wakeup ss_fast_passives_cold: inrush_peak_ma=105.43, inrush_charge_nc=0.54202, wake_ns=48.223, vce_max_v=1.5024, mos_max_v=1.4796, hv_max_v=3.2163
wakeup ff_slow_passives_hot: inrush_peak_ma=149.25, inrush_charge_nc=1.1252, wake_ns=72.173, vce_max_v=1.369, mos_max_v=1.5966, hv_max_v=3.7557
en_thresholds ss_3v6_cold: rising_v=0.83255, falling_v=0.6808, hysteresis_v=0.15175, shortest_high_ns=0.2, shortest_low_ns=25.1, wake_hdrb_ns=2.1896, wake_hdrc_ns=9.9757, wake_order_ns=0.7398, sleep_hdrc_ns=23.216, sleep_hdrb_ns=28.602, sleep_order_ns=1.1183, bias_rail_rise_ns=3.429, chain_rail_rise_ns=2.9774, chain_rail_slope_ns=2.9431, ramp_gate_lag_v=0.29855, ramp_rail_max_v=0.083231
en_thresholds ff_3v0_hot: rising_v=0.59433, falling_v=0.40481, hysteresis_v=0.18952, shortest_high_ns=0.2, shortest_low_ns=30.1, wake_hdrb_ns=2.2024, wake_hdrc_ns=9.3686, wake_order_ns=0.71382, sleep_hdrc_ns=29.915, sleep_hdrb_ns=37.609, sleep_order_ns=1.6063, bias_rail_rise_ns=3.3823, chain_rail_rise_ns=3.7799, chain_rail_slope_ns=3.684, ramp_gate_lag_v=0.24912, ramp_rail_max_v=0.087548
en_thresholds ss_3v0_hot: rising_v=0.7244, falling_v=0.53384, hysteresis_v=0.19056, shortest_high_ns=0.3, shortest_low_ns=40.1, wake_hdrb_ns=2.9564, wake_hdrc_ns=11.896, wake_order_ns=0.86947, sleep_hdrc_ns=40.577, sleep_hdrb_ns=49.96, sleep_order_ns=2.3852, bias_rail_rise_ns=4.2263, chain_rail_rise_ns=4.5373, chain_rail_slope_ns=4.4042, ramp_gate_lag_v=0.26248, ramp_rail_max_v=0.081553
en_thresholds ss_fast_passives_cold: rising_v=0.8099, falling_v=0.66839, hysteresis_v=0.14151, shortest_high_ns=0.2, shortest_low_ns=25.1, wake_hdrb_ns=2.1795, wake_hdrc_ns=9.5417, wake_order_ns=0.63898, sleep_hdrc_ns=27.022, sleep_hdrb_ns=33.237, sleep_order_ns=1.234, bias_rail_rise_ns=3.1709, chain_rail_rise_ns=3.3022, chain_rail_slope_ns=3.3014, ramp_gate_lag_v=0.30371, ramp_rail_max_v=0.088394
en_thresholds ff_slow_passives_hot: rising_v=0.621, falling_v=0.42324, hysteresis_v=0.19776, shortest_high_ns=0.2, shortest_low_ns=25.1, wake_hdrb_ns=2.2343, wake_hdrc_ns=9.6717, wake_order_ns=0.85287, sleep_hdrc_ns=25.779, sleep_hdrb_ns=32.356, sleep_order_ns=1.4353, bias_rail_rise_ns=3.691, chain_rail_rise_ns=3.3082, chain_rail_slope_ns=3.2055, ramp_gate_lag_v=0.24864, ramp_rail_max_v=0.08466
sleep ss_3v6_cold: off_ns=46.916, vce_max_v=1.3125, mos_max_v=1.2947, hv_max_v=3.8985
sleep ff_3v0_hot: off_ns=51.152, vce_max_v=1.161, mos_max_v=1.0788, hv_max_v=3.2235
sleep ss_3v0_hot: off_ns=68.782, vce_max_v=1.1741, mos_max_v=1.1713, hv_max_v=3.2403
sleep ss_fast_passives_cold: off_ns=47.144, vce_max_v=1.2846, mos_max_v=1.1274, hv_max_v=3.2874
sleep ff_slow_passives_hot: off_ns=50.118, vce_max_v=1.1928, mos_max_v=1.3375, hv_max_v=3.8326
row standby_current, met on the schematic: 1.119 uA (at most 20) at ff_slow_passives_hot; 5 values from 2.535e-05 to 1.119
row wake_up, missed on the schematic: 72.1728 ns (at most 50) at ff_slow_passives_hot; 5 values from 48.223 to 72.173, 4 outside
row en_threshold_rising, met on the schematic: 0.832549 V (at most 0.9) at ss_3v6_cold; 5 values from 0.59433 to 0.83255
row en_threshold_falling, met on the schematic: 0.40481 V (at least 0.3) at ff_3v0_hot; 5 values from 0.40481 to 0.6808
row en_hysteresis, met on the schematic: 0.141509 V (at least 0.1) at ss_fast_passives_cold; 5 values from 0.14151 to 0.19776
row standby_headroom, met on the schematic: 0.1433 V (at most 1.6) at ff_3v0_hot; 5 values from 0.1159 to 0.1433
row standby_headroom_mos, met on the schematic: 0.09381 V (at most 1.3) at ff_3v0_hot; 5 values from 0.07743 to 0.09381
row standby_headroom_hv, missed on the schematic: 3.603 V (at most 3.6) at ff_slow_passives_hot; 5 values from 3 to 3.603, 1 outside
row standby_headroom_hv_junction, met on the schematic: 3.6 V (at most 3.6) at ss_3v6_cold; 5 values from 3 to 3.6
row sleep_headroom, met on the schematic: 1.31251 V (at most 1.6) at ss_3v6_cold; 5 values from 1.161 to 1.3125
row sleep_headroom_mos, missed on the schematic: 1.33745 V (at most 1.3) at ff_slow_passives_hot; 5 values from 1.0788 to 1.3375, 1 outside
row sleep_headroom_hv, missed on the schematic: 3.89854 V (at most 3.6) at ss_3v6_cold; 5 values from 3.2235 to 3.8985, 2 outside
row wake_headroom, met on the schematic: 1.51953 V (at most 1.6) at ss_3v6_cold; 5 values from 1.2336 to 1.5195
row wake_headroom_mos, missed on the schematic: 1.61544 V (at most 1.3) at ss_3v6_cold; 5 values from 1.1359 to 1.6154, 3 outside
row wake_headroom_hv, missed on the schematic: 3.82218 V (at most 3.6) at ss_3v6_cold; 5 values from 3.1605 to 3.8222, 2 outside
Not a sign-off. Schematic of rf_match, lo_match, lo_balun, if_balun, bias and 2 more; runs in build/power_down_crossings/spec
exit status 1
```
