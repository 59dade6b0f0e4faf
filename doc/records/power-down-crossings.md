Made by 'make power-down-crossings' at commit f7ba587 on 2026-12-24.
gilbert_core and rf_balun are simulated from their extracted layouts, the other blocks from
their schematics; signoff's lines say 'schematic' for such a mixed run.

```
standby ss_3v6_cold: enable_ua=3.965e-05, sw_bias_ua=5.997e-07, sw_rf_ua=1.097e-06, sw_lo_ua=7.32e-07, sw_core_ua=1.625e-06, pads_and_wires_ua=1.344e-14, vbe_max_v=0.1159, vbc_max_v=0.03764, lv_gate_max_v=0.0722, lv_junction_max_v=0.07741, hv_max_v=3.6, hv_gate_max_v=3.6, hv_junction_max_v=3.6, vce_max_v=0.1159, mos_max_v=0.07741, idd_ua=4.37e-05
standby ff_3v0_hot: enable_ua=0.6255, sw_bias_ua=0.02655, sw_rf_ua=0.04867, sw_lo_ua=0.03245, sw_core_ua=0.07227, pads_and_wires_ua=-2.118e-16, vbe_max_v=0.1433, vbc_max_v=0.04605, lv_gate_max_v=0.08168, lv_junction_max_v=0.09387, hv_max_v=3.003, hv_gate_max_v=3.003, hv_junction_max_v=3, vce_max_v=0.1433, mos_max_v=0.09387, idd_ua=0.8055
standby ss_3v0_hot: enable_ua=0.02375, sw_bias_ua=0.002208, sw_rf_ua=0.004048, sw_lo_ua=0.002699, sw_core_ua=0.006011, pads_and_wires_ua=-6.617e-18, vbe_max_v=0.1255, vbc_max_v=0.04058, lv_gate_max_v=0.07588, lv_junction_max_v=0.08381, hv_max_v=3.001, hv_gate_max_v=3.001, hv_junction_max_v=3, vce_max_v=0.1256, mos_max_v=0.08381, idd_ua=0.03871
standby ss_fast_passives_cold: enable_ua=2.504e-05, sw_bias_ua=4.77e-08, sw_rf_ua=8.341e-08, sw_lo_ua=5.685e-08, sw_core_ua=1.236e-07, pads_and_wires_ua=-3.231e-21, vbe_max_v=0.1376, vbc_max_v=0.04474, lv_gate_max_v=0.08548, lv_junction_max_v=0.09165, hv_max_v=3, hv_gate_max_v=3, hv_junction_max_v=3, vce_max_v=0.1376, mos_max_v=0.09165, idd_ua=2.535e-05
standby ff_slow_passives_hot: enable_ua=0.8515, sw_bias_ua=0.03949, sw_rf_ua=0.0724, sw_lo_ua=0.04827, sw_core_ua=0.1075, pads_and_wires_ua=1.355e-14, vbe_max_v=0.1238, vbc_max_v=0.0399, lv_gate_max_v=0.0706, lv_junction_max_v=0.08142, hv_max_v=3.603, hv_gate_max_v=3.603, hv_junction_max_v=3.6, vce_max_v=0.1239, mos_max_v=0.08142, idd_ua=1.119
wakeup ss_3v6_cold: inrush_peak_ma=156.98, inrush_charge_nc=0.97012, wake_ns=61.478, vce_max_v=1.8163, mos_max_v=3.4465, hv_max_v=3.8198
wakeup ff_3v0_hot: inrush_peak_ma=99.109, inrush_charge_nc=0.59444, wake_ns=53.846, vce_max_v=1.2983, mos_max_v=2.8574, hv_max_v=3.1594
wakeup ss_3v0_hot: inrush_peak_ma=94.899, inrush_charge_nc=0.67964, wake_ns=75.336, vce_max_v=1.5692, mos_max_v=2.8314, hv_max_v=3.1633
wakeup ss_fast_passives_cold: inrush_peak_ma=102.52, inrush_charge_nc=0.47534, wake_ns=46.28, vce_max_v=1.5799, mos_max_v=2.9988, hv_max_v=3.2152
wakeup ff_slow_passives_hot: inrush_peak_ma=149.9, inrush_charge_nc=1.0813, wake_ns=67.004, vce_max_v=1.8797, mos_max_v=3.2862, hv_max_v=3.7507
en_thresholds ss_3v6_cold: rising_v=0.83255, falling_v=0.6808, hysteresis_v=0.15175, shortest_high_ns=0.2, shortest_low_ns=25.1, wake_hdrb_ns=2.1996, wake_hdrc_ns=10.086, wake_order_ns=0.73809, sleep_hdrc_ns=23.225, sleep_hdrb_ns=28.617, sleep_order_ns=1.1379, bias_rail_rise_ns=3.4289, chain_rail_rise_ns=3.0852, chain_rail_slope_ns=2.9848, ramp_gate_lag_v=0.30247, ramp_rail_max_v=0.063263
en_thresholds ff_3v0_hot: rising_v=0.59433, falling_v=0.40481, hysteresis_v=0.18952, shortest_high_ns=0.2, shortest_low_ns=30.1, wake_hdrb_ns=2.2141, wake_hdrc_ns=9.4923, wake_order_ns=0.71187, sleep_hdrc_ns=29.908, sleep_hdrb_ns=37.608, sleep_order_ns=1.6325, bias_rail_rise_ns=3.3754, chain_rail_rise_ns=3.922, chain_rail_slope_ns=3.8603, ramp_gate_lag_v=0.25326, ramp_rail_max_v=0.069349
en_thresholds ss_3v0_hot: rising_v=0.72441, falling_v=0.53384, hysteresis_v=0.19057, shortest_high_ns=0.3, shortest_low_ns=40.1, wake_hdrb_ns=2.9694, wake_hdrc_ns=12.048, wake_order_ns=0.86692, sleep_hdrc_ns=40.626, sleep_hdrb_ns=49.983, sleep_order_ns=2.4201, bias_rail_rise_ns=4.2126, chain_rail_rise_ns=4.7297, chain_rail_slope_ns=4.6323, ramp_gate_lag_v=0.26517, ramp_rail_max_v=0.06364
en_thresholds ss_fast_passives_cold: rising_v=0.8099, falling_v=0.66839, hysteresis_v=0.14151, shortest_high_ns=0.2, shortest_low_ns=25.1, wake_hdrb_ns=2.1906, wake_hdrc_ns=9.6684, wake_order_ns=0.63698, sleep_hdrc_ns=27.055, sleep_hdrb_ns=33.255, sleep_order_ns=1.2596, bias_rail_rise_ns=3.1648, chain_rail_rise_ns=3.4038, chain_rail_slope_ns=3.3725, ramp_gate_lag_v=0.30735, ramp_rail_max_v=0.069329
en_thresholds ff_slow_passives_hot: rising_v=0.621, falling_v=0.42324, hysteresis_v=0.19776, shortest_high_ns=0.2, shortest_low_ns=25.1, wake_hdrb_ns=2.244, wake_hdrc_ns=9.7675, wake_order_ns=0.85053, sleep_hdrc_ns=25.763, sleep_hdrb_ns=32.357, sleep_order_ns=1.4567, bias_rail_rise_ns=3.6905, chain_rail_rise_ns=3.4665, chain_rail_slope_ns=3.3335, ramp_gate_lag_v=0.25025, ramp_rail_max_v=0.065099
sleep ss_3v6_cold: off_ns=47.606, vce_max_v=1.3125, mos_max_v=1.318, hv_max_v=3.8981
sleep ff_3v0_hot: off_ns=51.299, vce_max_v=1.161, mos_max_v=1.1067, hv_max_v=3.2258
sleep ss_3v0_hot: off_ns=68.327, vce_max_v=1.1741, mos_max_v=1.2114, hv_max_v=3.2428
sleep ss_fast_passives_cold: off_ns=47.409, vce_max_v=1.2846, mos_max_v=1.1503, hv_max_v=3.2874
sleep ff_slow_passives_hot: off_ns=50.863, vce_max_v=1.1928, mos_max_v=1.3398, hv_max_v=3.8323
row standby_current, met on the schematic: 1.119 uA (at most 20) at ff_slow_passives_hot; 5 values from 2.535e-05 to 1.119
row wake_up, missed on the schematic: 75.3361 ns (at most 50) at ss_3v0_hot; 5 values from 46.28 to 75.336, 4 outside
row en_threshold_rising, met on the schematic: 0.832548 V (at most 0.9) at ss_3v6_cold; 5 values from 0.59433 to 0.83255
row en_threshold_falling, met on the schematic: 0.40481 V (at least 0.3) at ff_3v0_hot; 5 values from 0.40481 to 0.6808
row en_hysteresis, met on the schematic: 0.141512 V (at least 0.1) at ss_fast_passives_cold; 5 values from 0.14151 to 0.19776
row standby_headroom, met on the schematic: 0.1433 V (at most 1.6) at ff_3v0_hot; 5 values from 0.1159 to 0.1433
row standby_headroom_mos, met on the schematic: 0.09387 V (at most 1.3) at ff_3v0_hot; 5 values from 0.07741 to 0.09387
row standby_headroom_hv, missed on the schematic: 3.603 V (at most 3.6) at ff_slow_passives_hot; 5 values from 3 to 3.603, 1 outside
row standby_headroom_hv_junction, met on the schematic: 3.6 V (at most 3.6) at ss_3v6_cold; 5 values from 3 to 3.6
row sleep_headroom, met on the schematic: 1.31252 V (at most 1.6) at ss_3v6_cold; 5 values from 1.161 to 1.3125
row sleep_headroom_mos, missed on the schematic: 1.33978 V (at most 1.3) at ff_slow_passives_hot; 5 values from 1.1067 to 1.3398, 2 outside
row sleep_headroom_hv, missed on the schematic: 3.89814 V (at most 3.6) at ss_3v6_cold; 5 values from 3.2258 to 3.8981, 2 outside
row wake_headroom, missed on the schematic: 1.87966 V (at most 1.6) at ff_slow_passives_hot; 5 values from 1.2983 to 1.8797, 2 outside
row wake_headroom_mos, missed on the schematic: 3.44654 V (at most 1.3) at ss_3v6_cold; 5 values from 2.8314 to 3.4465, 5 outside
row wake_headroom_hv, missed on the schematic: 3.81976 V (at most 3.6) at ss_3v6_cold; 5 values from 3.1594 to 3.8198, 2 outside
Not a sign-off. Schematic of rf_match, lo_match, lo_balun, if_balun, bias and 2 more; runs in build/power_down_crossings/spec
exit status 1
```
