Made by 'make crossings' at commit 2780b87 on 2026-12-24.
gilbert_core and rf_balun are simulated from their extracted layouts, the other blocks from
their schematics; signoff's lines say 'schematic' for such a mixed run.

```
conversion ss_3v6_cold frf=5000000000.0: gain_db=8.3309
conversion ff_3v0_hot frf=5000000000.0: gain_db=6.7973
conversion ss_3v0_hot frf=5000000000.0: gain_db=5.2464
conversion ss_fast_passives_cold frf=5000000000.0: gain_db=10.409
conversion ff_slow_passives_hot frf=5000000000.0: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/crossings/conversion/spec/conversion/ff_slow_passives_hot_frf_5000000000.0/run.log
row function_tt, not measured: 1 of 5 runs gave no value: at ff_slow_passives_hot frf=5000000000.0, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/crossings/conversion/spec/conversion/ff_slow_passives_hot_frf_5000000000.0/run.log
row function, not measured: 1 of 5 runs gave no value: at ff_slow_passives_hot frf=5000000000.0, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/crossings/conversion/spec/conversion/ff_slow_passives_hot_frf_5000000000.0/run.log
row conversion_gain, not measured: 1 of 5 runs gave no value: at ff_slow_passives_hot frf=5000000000.0, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/crossings/conversion/spec/conversion/ff_slow_passives_hot_frf_5000000000.0/run.log
row gain_10g_stretch, not measured: 1 of 5 runs gave no value: at ff_slow_passives_hot frf=5000000000.0, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/crossings/conversion/spec/conversion/ff_slow_passives_hot_frf_5000000000.0/run.log
Not a sign-off. Schematic of enable, supply_switch, rf_match, lo_match, lo_balun and 2 more; runs in build/crossings/conversion/spec
exit status 1
noise ss_3v6_cold: lo_hold_v=0.37017, held_gain_db=-1.2456, nf_dsb_db=8.4574
noise ff_3v0_hot: lo_hold_v=0.33549, held_gain_db=-0.078177, nf_dsb_db=9.9665
noise ss_3v0_hot: lo_hold_v=0.32438, held_gain_db=-3.4321, nf_dsb_db=10.839
noise ss_fast_passives_cold: lo_hold_v=0.37273, held_gain_db=2.8225, nf_dsb_db=7.4698
noise ff_slow_passives_hot: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 23 more; see build/crossings/others/spec/noise/ff_slow_passives_hot/run.log
s11 ss_3v6_cold: s11_max_db=-10.908
s11 ff_3v0_hot: s11_max_db=-13.171
s11 ss_3v0_hot: s11_max_db=-11.182
s11 ss_fast_passives_cold: s11_max_db=-12.771
s11 ff_slow_passives_hot: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/crossings/others/spec/s11/ff_slow_passives_hot/run.log
current ss_3v6_cold: supply=-0.024723, idd_ma=24.723
current ff_3v0_hot: supply=-0.026984, idd_ma=26.984
current ss_3v0_hot: supply=-0.02202, idd_ma=22.02
current ss_fast_passives_cold: supply=-0.028808, idd_ma=28.808
current ff_slow_passives_hot: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/crossings/others/spec/current/ff_slow_passives_hot/run.log
startup ss_3v6_cold trise=1e-08: settle_ns=40.872, vce_max_v=1.5821
startup ss_3v6_cold trise=1e-05: settle_ns=0, vce_max_v=1.4425
startup ff_3v0_hot trise=1e-08: settle_ns=37.616, vce_max_v=1.3827
startup ff_3v0_hot trise=1e-05: settle_ns=0, vce_max_v=1.2137
startup ss_3v0_hot trise=1e-08: settle_ns=44.849, vce_max_v=1.4117
startup ss_3v0_hot trise=1e-05: settle_ns=0, vce_max_v=1.2267
startup ss_fast_passives_cold trise=1e-08: settle_ns=25.081, vce_max_v=1.5489
startup ss_fast_passives_cold trise=1e-05: settle_ns=0, vce_max_v=1.4105
startup ff_slow_passives_hot trise=1e-08: settle_ns=50.591, vce_max_v=1.3699
startup ff_slow_passives_hot trise=1e-05: settle_ns=0, vce_max_v=1.2588
headroom ss_3v6_cold frf=1000000000.0: vbc_peak_v=0.25898, vcb_dc_min_v=0.027499, lv_gate_max_v=1.1501, lv_junction_max_v=1.1501, hv_max_v=3.6004, hv_gate_max_v=2.5511, hv_junction_max_v=0.00015936, mos_max_v=1.1501, vce_max_v=1.3462
headroom ss_3v6_cold frf=8000000000.0: vbc_peak_v=0.19653, vcb_dc_min_v=0.027499, lv_gate_max_v=1.1455, lv_junction_max_v=1.1455, hv_max_v=3.6002, hv_gate_max_v=2.5511, hv_junction_max_v=0.00015936, mos_max_v=1.1455, vce_max_v=1.324
headroom ff_3v0_hot frf=1000000000.0: vbc_peak_v=0.20481, vcb_dc_min_v=0.045412, lv_gate_max_v=1.031, lv_junction_max_v=1.031, hv_max_v=3.0004, hv_gate_max_v=2.1324, hv_junction_max_v=0.00013359, mos_max_v=1.031, vce_max_v=1.1757
headroom ff_3v0_hot frf=8000000000.0: vbc_peak_v=0.15474, vcb_dc_min_v=0.045412, lv_gate_max_v=1.0246, lv_junction_max_v=1.0246, hv_max_v=3.0002, hv_gate_max_v=2.1324, hv_junction_max_v=0.00013359, mos_max_v=1.0246, vce_max_v=1.1705
headroom ss_3v0_hot frf=1000000000.0: vbc_peak_v=0.18337, vcb_dc_min_v=0.054623, lv_gate_max_v=1.0309, lv_junction_max_v=1.0309, hv_max_v=3.0003, hv_gate_max_v=2.2767, hv_junction_max_v=0.00012353, mos_max_v=1.0309, vce_max_v=1.1847
headroom ss_3v0_hot frf=8000000000.0: vbc_peak_v=0.13566, vcb_dc_min_v=0.054623, lv_gate_max_v=1.0261, lv_junction_max_v=1.0261, hv_max_v=3.0002, hv_gate_max_v=2.2767, hv_junction_max_v=0.00012353, mos_max_v=1.0261, vce_max_v=1.1814
headroom ss_fast_passives_cold frf=1000000000.0: vbc_peak_v=0.28539, vcb_dc_min_v=0.017276, lv_gate_max_v=1.092, lv_junction_max_v=1.092, hv_max_v=3.0008, hv_gate_max_v=2.3536, hv_junction_max_v=0.0001128, mos_max_v=1.092, vce_max_v=1.3182
headroom ss_fast_passives_cold frf=8000000000.0: vbc_peak_v=0.25237, vcb_dc_min_v=0.017276, lv_gate_max_v=1.0855, lv_junction_max_v=1.0855, hv_max_v=3.0006, hv_gate_max_v=2.3536, hv_junction_max_v=0.0001128, mos_max_v=1.0855, vce_max_v=1.3012
headroom ff_slow_passives_hot frf=1000000000.0: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/crossings/others/spec/headroom/ff_slow_passives_hot_frf_1000000000.0/run.log
headroom ff_slow_passives_hot frf=8000000000.0: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/crossings/others/spec/headroom/ff_slow_passives_hot_frf_8000000000.0/run.log
bias_loop ss_3v6_cold: iref_ua=93.24, phase_margin_deg=57.8
bias_loop ff_3v0_hot: iref_ua=103.5, phase_margin_deg=75.04
bias_loop ss_3v0_hot: iref_ua=85.65, phase_margin_deg=76.71
bias_loop ss_fast_passives_cold: iref_ua=111.8, phase_margin_deg=78.24
bias_loop ff_slow_passives_hot: iref_ua=87.04, phase_margin_deg=65.98
startup ss_3v6_cold trise=1e-07: settle_ns=26.775, vce_max_v=1.6327
startup ss_3v6_cold trise=1e-06: settle_ns=7.3905, vce_max_v=1.45
startup ff_3v0_hot trise=1e-07: settle_ns=26.752, vce_max_v=1.3253
startup ff_3v0_hot trise=1e-06: settle_ns=4.7467, vce_max_v=1.2175
startup ss_3v0_hot trise=1e-07: settle_ns=35.64, vce_max_v=1.3585
startup ss_3v0_hot trise=1e-06: settle_ns=10.136, vce_max_v=1.2324
startup ss_fast_passives_cold trise=1e-07: settle_ns=25.282, vce_max_v=1.4839
startup ss_fast_passives_cold trise=1e-06: settle_ns=6.3457, vce_max_v=1.4173
startup ff_slow_passives_hot trise=1e-07: settle_ns=33.53, vce_max_v=1.4369
startup ff_slow_passives_hot trise=1e-06: settle_ns=10.337, vce_max_v=1.2638
startup ss_3v6_cold temp=85 trise=1e-08 vdd=3.0: settle_ns=44.849, vce_max_v=1.4117
startup ff_3v0_hot temp=85 trise=1e-08 vdd=3.0: settle_ns=37.616, vce_max_v=1.3827
startup ss_3v0_hot temp=85 trise=1e-08 vdd=3.0: settle_ns=44.849, vce_max_v=1.4117
startup ss_fast_passives_cold temp=85 trise=1e-08 vdd=3.0: settle_ns=35.325, vce_max_v=1.4052
startup ff_slow_passives_hot temp=85 trise=1e-08 vdd=3.0: settle_ns=47.822, vce_max_v=1.3668
startup ss_3v6_cold trise=1.2e-07: settle_ns=25.669, vce_max_v=1.6051
startup ss_3v6_cold trise=1.5e-07: settle_ns=23.746, vce_max_v=1.5545
startup ff_3v0_hot trise=1.2e-07: settle_ns=25.391, vce_max_v=1.3251
startup ff_3v0_hot trise=1.5e-07: settle_ns=23.455, vce_max_v=1.3033
startup ss_3v0_hot trise=1.2e-07: settle_ns=35.394, vce_max_v=1.332
startup ss_3v0_hot trise=1.5e-07: settle_ns=34.158, vce_max_v=1.304
startup ss_fast_passives_cold trise=1.2e-07: settle_ns=24.545, vce_max_v=1.4456
startup ss_fast_passives_cold trise=1.5e-07: settle_ns=23.281, vce_max_v=1.3944
startup ff_slow_passives_hot trise=1.2e-07: settle_ns=31.754, vce_max_v=1.4203
startup ff_slow_passives_hot trise=1.5e-07: settle_ns=29.385, vce_max_v=1.3986
row noise_figure, not measured: 1 of 5 runs gave no value: at ff_slow_passives_hot, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 23 more; see build/crossings/others/spec/noise/ff_slow_passives_hot/run.log
row rf_s11, not measured: 1 of 5 runs gave no value: at ff_slow_passives_hot, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/crossings/others/spec/s11/ff_slow_passives_hot/run.log
row supply_current, not measured: 1 of 5 runs gave no value: at ff_slow_passives_hot, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/crossings/others/spec/current/ff_slow_passives_hot/run.log
row bias_startup, missed on the schematic: 50.591 ns (at most 50) at ff_slow_passives_hot trise=1e-08; 10 values from 0 to 50.591, 1 outside
row vce_breakdown, not measured: 2 of 10 runs gave no value: at ff_slow_passives_hot frf=1000000000.0, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/crossings/others/spec/headroom/ff_slow_passives_hot_frf_1000000000.0/run.log
row bias_stability, met on the schematic: 57.8 deg (at least 45) at ss_3v6_cold; 5 values from 57.8 to 78.24
row noise_figure_stretch, not measured: 1 of 5 runs gave no value: at ff_slow_passives_hot, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 23 more; see build/crossings/others/spec/noise/ff_slow_passives_hot/run.log
row bias_startup_slow_ramps, met on the schematic: 35.6402 ns (at most 50) at ss_3v0_hot trise=1e-07; 10 values from 4.7467 to 35.64
row bias_startup_slow_hot, met on the schematic: 47.8217 ns (at most 50) at ff_slow_passives_hot temp=85 trise=1e-08 vdd=3.0; 5 values from 35.325 to 47.822
row startup_headroom, missed on the schematic: 1.63274 V (at most 1.6) at ss_3v6_cold trise=1e-07; 15 values from 1.3033 to 1.6327, 2 outside
row mos_headroom, not measured: 2 of 10 runs gave no value: at ff_slow_passives_hot frf=1000000000.0, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/crossings/others/spec/headroom/ff_slow_passives_hot_frf_1000000000.0/run.log
row hv_headroom, not measured: 2 of 10 runs gave no value: at ff_slow_passives_hot frf=1000000000.0, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/crossings/others/spec/headroom/ff_slow_passives_hot_frf_1000000000.0/run.log
row hv_headroom_junction, not measured: 2 of 10 runs gave no value: at ff_slow_passives_hot frf=1000000000.0, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/crossings/others/spec/headroom/ff_slow_passives_hot_frf_1000000000.0/run.log
row hv_headroom_all, not measured: 2 of 10 runs gave no value: at ff_slow_passives_hot frf=1000000000.0, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/crossings/others/spec/headroom/ff_slow_passives_hot_frf_1000000000.0/run.log
Not a sign-off. Schematic of enable, supply_switch, rf_match, lo_match, lo_balun and 2 more; runs in build/crossings/others/spec
exit status 1
```
