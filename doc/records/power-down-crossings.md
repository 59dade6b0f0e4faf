Made by 'make power-down-crossings' at commit 2780b87 on 2026-12-24.
gilbert_core and rf_balun are simulated from their extracted layouts, the other blocks from
their schematics; signoff's lines say 'schematic' for such a mixed run.

```
standby ss_3v6_cold: enable_ua=0.0005148, sw_bias_ua=1.86e-05, sw_rf_ua=1.91e-05, sw_lo_ua=1.873e-05, sw_core_ua=1.963e-05, pads_and_wires_ua=3.6e-06, vbe_max_v=0.1162, vbc_max_v=0.03761, lv_gate_max_v=0.06936, lv_junction_max_v=0.07783, hv_max_v=3.6, hv_gate_max_v=3.6, hv_junction_max_v=3.6, vce_max_v=0.1162, mos_max_v=0.07783, idd_ua=0.0005945
standby ff_3v0_hot: enable_ua=0.6259, sw_bias_ua=0.02656, sw_rf_ua=0.04869, sw_lo_ua=0.03246, sw_core_ua=0.07229, pads_and_wires_ua=3e-06, vbe_max_v=0.1444, vbc_max_v=0.04631, lv_gate_max_v=0.07844, lv_junction_max_v=0.09477, hv_max_v=3, hv_gate_max_v=3, hv_junction_max_v=3, vce_max_v=0.1444, mos_max_v=0.09477, idd_ua=0.8059
standby ss_3v0_hot: enable_ua=0.02414, sw_bias_ua=0.002223, sw_rf_ua=0.004063, sw_lo_ua=0.002714, sw_core_ua=0.006026, pads_and_wires_ua=3e-06, vbe_max_v=0.126, vbc_max_v=0.04068, lv_gate_max_v=0.07341, lv_junction_max_v=0.08433, hv_max_v=3, hv_gate_max_v=3, hv_junction_max_v=3, vce_max_v=0.1261, mos_max_v=0.08433, idd_ua=0.03917
standby ss_fast_passives_cold: enable_ua=0.000421, sw_bias_ua=1.505e-05, sw_rf_ua=1.508e-05, sw_lo_ua=1.506e-05, sw_core_ua=1.513e-05, pads_and_wires_ua=3e-06, vbe_max_v=0.1381, vbc_max_v=0.04481, lv_gate_max_v=0.08286, lv_junction_max_v=0.09225, hv_max_v=3, hv_gate_max_v=3, hv_junction_max_v=3, vce_max_v=0.1382, mos_max_v=0.09225, idd_ua=0.0004843
standby ff_slow_passives_hot: enable_ua=0.852, sw_bias_ua=0.03951, sw_rf_ua=0.07242, sw_lo_ua=0.04828, sw_core_ua=0.1075, pads_and_wires_ua=3.6e-06, vbe_max_v=0.1245, vbc_max_v=0.0399, lv_gate_max_v=0.06689, lv_junction_max_v=0.08199, hv_max_v=3.601, hv_gate_max_v=3.601, hv_junction_max_v=3.6, vce_max_v=0.1246, mos_max_v=0.08199, idd_ua=1.12
wakeup ss_3v6_cold: inrush_peak_ma=136.1, inrush_charge_nc=0.9616, wake_ns=49.555, vce_max_v=1.5643, mos_max_v=1.5359, hv_max_v=3.8225
wakeup ff_3v0_hot: inrush_peak_ma=87.077, inrush_charge_nc=0.56689, wake_ns=45.897, vce_max_v=1.3566, mos_max_v=1.2444, hv_max_v=3.1601
wakeup ss_3v0_hot: inrush_peak_ma=79.725, inrush_charge_nc=0.6716, wake_ns=55.547, vce_max_v=1.4063, mos_max_v=1.2949, hv_max_v=3.1653
wakeup ss_fast_passives_cold: inrush_peak_ma=79.456, inrush_charge_nc=0.47666, wake_ns=45.813, vce_max_v=1.5493, mos_max_v=1.4705, hv_max_v=3.2153
wakeup ff_slow_passives_hot: inrush_peak_ma=141.06, inrush_charge_nc=1.0605, wake_ns=58.412, vce_max_v=1.3539, mos_max_v=1.5366, hv_max_v=3.7565
en_thresholds ss_3v6_cold: rising_v=0.83258, falling_v=0.68123, hysteresis_v=0.15135, shortest_high_ns=0.2, shortest_low_ns=20.1, wake_hdrb_ns=2.3175, wake_hdrc_ns=9.5616, wake_order_ns=0.729, sleep_hdrc_ns=21.149, sleep_hdrb_ns=26.894, sleep_order_ns=1.1182, bias_rail_rise_ns=3.4295, chain_rail_rise_ns=1.8394, chain_rail_slope_ns=1.813, ramp_gate_lag_v=0.29643, ramp_rail_max_v=0.083268
en_thresholds ff_3v0_hot: rising_v=0.59436, falling_v=0.40528, hysteresis_v=0.18908, shortest_high_ns=0.2, shortest_low_ns=30.1, wake_hdrb_ns=2.3509, wake_hdrc_ns=8.7973, wake_order_ns=0.70395, sleep_hdrc_ns=27.65, sleep_hdrb_ns=35.661, sleep_order_ns=1.6078, bias_rail_rise_ns=3.3756, chain_rail_rise_ns=2.5036, chain_rail_slope_ns=2.4878, ramp_gate_lag_v=0.24807, ramp_rail_max_v=0.087992
en_thresholds ss_3v0_hot: rising_v=0.72445, falling_v=0.53442, hysteresis_v=0.19003, shortest_high_ns=0.3, shortest_low_ns=40.1, wake_hdrb_ns=3.1549, wake_hdrc_ns=11.176, wake_order_ns=0.85647, sleep_hdrc_ns=38.052, sleep_hdrb_ns=47.656, sleep_order_ns=2.3865, bias_rail_rise_ns=4.2288, chain_rail_rise_ns=3.2532, chain_rail_slope_ns=3.1679, ramp_gate_lag_v=0.25907, ramp_rail_max_v=0.081656
en_thresholds ss_fast_passives_cold: rising_v=0.80994, falling_v=0.66884, hysteresis_v=0.14109, shortest_high_ns=0.2, shortest_low_ns=25.1, wake_hdrb_ns=2.3423, wake_hdrc_ns=9.0801, wake_order_ns=0.62866, sleep_hdrc_ns=25.023, sleep_hdrb_ns=31.429, sleep_order_ns=1.2337, bias_rail_rise_ns=3.1707, chain_rail_rise_ns=2.2305, chain_rail_slope_ns=2.1582, ramp_gate_lag_v=0.30296, ramp_rail_max_v=0.088536
en_thresholds ff_slow_passives_hot: rising_v=0.62103, falling_v=0.42368, hysteresis_v=0.19735, shortest_high_ns=0.2, shortest_low_ns=25.1, wake_hdrb_ns=2.3516, wake_hdrc_ns=9.1413, wake_order_ns=0.84464, sleep_hdrc_ns=23.672, sleep_hdrb_ns=30.604, sleep_order_ns=1.4379, bias_rail_rise_ns=3.6766, chain_rail_rise_ns=1.9629, chain_rail_slope_ns=1.9703, ramp_gate_lag_v=0.24593, ramp_rail_max_v=0.084926
sleep ss_3v6_cold: off_ns=45.803, vce_max_v=1.4242, mos_max_v=1.3007, hv_max_v=4.5586
sleep ff_3v0_hot: off_ns=50.068, vce_max_v=1.3153, mos_max_v=1.1118, hv_max_v=3.2271
sleep ss_3v0_hot: off_ns=67.132, vce_max_v=1.3019, mos_max_v=1.1849, hv_max_v=3.2434
sleep ss_fast_passives_cold: off_ns=46.281, vce_max_v=1.4943, mos_max_v=1.0871, hv_max_v=3.8132
sleep ff_slow_passives_hot: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/power_down_crossings/spec/sleep/ff_slow_passives_hot/run.log
row standby_current, met on the schematic: 1.12 uA (at most 20) at ff_slow_passives_hot; 5 values from 0.0004843 to 1.12
row wake_up, missed on the schematic: 58.4117 ns (at most 50) at ff_slow_passives_hot; 5 values from 45.813 to 58.412, 2 outside
row en_threshold_rising, met on the schematic: 0.832577 V (at most 0.9) at ss_3v6_cold; 5 values from 0.59436 to 0.83258
row en_threshold_falling, met on the schematic: 0.40528 V (at least 0.3) at ff_3v0_hot; 5 values from 0.40528 to 0.68123
row en_hysteresis, met on the schematic: 0.141095 V (at least 0.1) at ss_fast_passives_cold; 5 values from 0.14109 to 0.19735
row standby_headroom, met on the schematic: 0.1444 V (at most 1.6) at ff_3v0_hot; 5 values from 0.1162 to 0.1444
row standby_headroom_mos, met on the schematic: 0.09477 V (at most 1.3) at ff_3v0_hot; 5 values from 0.07783 to 0.09477
row standby_headroom_hv, missed on the schematic: 3.601 V (at most 3.6) at ff_slow_passives_hot; 5 values from 3 to 3.601, 1 outside
row standby_headroom_hv_junction, met on the schematic: 3.6 V (at most 3.6) at ss_3v6_cold; 5 values from 3 to 3.6
row sleep_headroom, not measured: 1 of 5 runs gave no value: at ff_slow_passives_hot, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/power_down_crossings/spec/sleep/ff_slow_passives_hot/run.log
row sleep_headroom_mos, not measured: 1 of 5 runs gave no value: at ff_slow_passives_hot, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/power_down_crossings/spec/sleep/ff_slow_passives_hot/run.log
row sleep_headroom_hv, not measured: 1 of 5 runs gave no value: at ff_slow_passives_hot, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/power_down_crossings/spec/sleep/ff_slow_passives_hot/run.log
row wake_headroom, met on the schematic: 1.56426 V (at most 1.6) at ss_3v6_cold; 5 values from 1.3539 to 1.5643
row wake_headroom_mos, missed on the schematic: 1.53655 V (at most 1.3) at ff_slow_passives_hot; 5 values from 1.2444 to 1.5366, 3 outside
row wake_headroom_hv, missed on the schematic: 3.82254 V (at most 3.6) at ss_3v6_cold; 5 values from 3.1601 to 3.8225, 2 outside
Not a sign-off. Schematic of rf_match, lo_match, lo_balun, if_balun, bias and 2 more; runs in build/power_down_crossings/spec
exit status 1
```
