Made by 'make crossings' at commit 3e97cf9 on 2026-12-23.
gilbert_core and rf_balun are simulated from their extracted layouts, the other blocks from
their schematics; signoff's lines say 'schematic' for such a mixed run.

```
conversion ss_3v6_cold frf=5000000000.0: gain_db=8.311
conversion ff_3v0_hot frf=5000000000.0: gain_db=6.7861
conversion ss_3v0_hot frf=5000000000.0: gain_db=5.2327
conversion ss_fast_passives_cold frf=5000000000.0: gain_db=9.9914
conversion ff_slow_passives_hot frf=5000000000.0: gain_db=5.28
row function_tt, met on the schematic: 5.2327 dB (at least 3) at ss_3v0_hot frf=5000000000.0; 5 values from 5.2327 to 9.9914
row function, met on the schematic: 5.2327 dB (at least 3) at ss_3v0_hot frf=5000000000.0; 5 values from 5.2327 to 9.9914
row conversion_gain, met on the schematic: 5.2327 dB (at least 3) at ss_3v0_hot frf=5000000000.0; 5 values from 5.2327 to 9.9914
row gain_10g_stretch, met on the schematic: 5.2327 dB (at least 0) at ss_3v0_hot frf=5000000000.0; 5 values from 5.2327 to 9.9914
Not a sign-off. Schematic of rf_match, lo_match, lo_balun, if_balun, bias; runs in build/crossings/conversion/spec
exit status 0
noise ss_3v6_cold: lo_hold_v=0.37099, held_gain_db=-1.0843, nf_dsb_db=8.4583
noise ff_3v0_hot: lo_hold_v=0.33677, held_gain_db=0.14033, nf_dsb_db=9.9591
noise ss_3v0_hot: lo_hold_v=0.32571, held_gain_db=-3.286, nf_dsb_db=10.835
noise ss_fast_passives_cold: lo_hold_v=0.3742, held_gain_db=2.6875, nf_dsb_db=7.5217
noise ff_slow_passives_hot: lo_hold_v=0.33608, held_gain_db=-3.2626, nf_dsb_db=10.847
s11 ss_3v6_cold: s11_max_db=-10.916
s11 ff_3v0_hot: s11_max_db=-13.19
s11 ss_3v0_hot: s11_max_db=-11.189
s11 ss_fast_passives_cold: s11_max_db=-12.792
s11 ff_slow_passives_hot: s11_max_db=-11.191
current ss_3v6_cold: supply=-0.023421, idd_ma=23.421
current ff_3v0_hot: supply=-0.02557, idd_ma=25.57
current ss_3v0_hot: supply=-0.020984, idd_ma=20.984
current ss_fast_passives_cold: supply=-0.02759, idd_ma=27.59
current ff_slow_passives_hot: supply=-0.021834, idd_ma=21.834
startup ss_3v6_cold trise=1e-08: settle_ns=25.028
startup ss_3v6_cold trise=1e-05: settle_ns=0
startup ff_3v0_hot trise=1e-08: settle_ns=23.353
startup ff_3v0_hot trise=1e-05: settle_ns=0
startup ss_3v0_hot trise=1e-08: settle_ns=30.782
startup ss_3v0_hot trise=1e-05: settle_ns=0
startup ss_fast_passives_cold trise=1e-08: settle_ns=13.791
startup ss_fast_passives_cold trise=1e-05: settle_ns=0
startup ff_slow_passives_hot trise=1e-08: settle_ns=29.611
startup ff_slow_passives_hot trise=1e-05: settle_ns=0
headroom ss_3v6_cold frf=1000000000.0: vbc_peak_v=0.26183, vcb_dc_min_v=0.022288, vce_max_v=1.3409
headroom ss_3v6_cold frf=8000000000.0: vbc_peak_v=0.19628, vcb_dc_min_v=0.022288, vce_max_v=1.3434
headroom ff_3v0_hot frf=1000000000.0: vbc_peak_v=0.20675, vcb_dc_min_v=0.043627, vce_max_v=1.1875
headroom ff_3v0_hot frf=8000000000.0: vbc_peak_v=0.15391, vcb_dc_min_v=0.043627, vce_max_v=1.1897
headroom ss_3v0_hot frf=1000000000.0: vbc_peak_v=0.18568, vcb_dc_min_v=0.051287, vce_max_v=1.2059
headroom ss_3v0_hot frf=8000000000.0: vbc_peak_v=0.13555, vcb_dc_min_v=0.051287, vce_max_v=1.2074
headroom ss_fast_passives_cold frf=1000000000.0: vbc_peak_v=0.28659, vcb_dc_min_v=0.00697, vce_max_v=1.3111
headroom ss_fast_passives_cold frf=8000000000.0: vbc_peak_v=0.23106, vcb_dc_min_v=0.00697, vce_max_v=1.3143
headroom ff_slow_passives_hot frf=1000000000.0: vbc_peak_v=0.19771, vcb_dc_min_v=0.062062, vce_max_v=1.2252
headroom ff_slow_passives_hot frf=8000000000.0: vbc_peak_v=0.14334, vcb_dc_min_v=0.062062, vce_max_v=1.2269
bias_loop ss_3v6_cold: iref_ua=93.25, phase_margin_deg=56.63
bias_loop ff_3v0_hot: iref_ua=103.5, phase_margin_deg=74.07
bias_loop ss_3v0_hot: iref_ua=85.69, phase_margin_deg=75.56
bias_loop ss_fast_passives_cold: iref_ua=111.9, phase_margin_deg=76.06
bias_loop ff_slow_passives_hot: iref_ua=87.05, phase_margin_deg=65.02
startup ss_3v6_cold trise=1e-07: settle_ns=20.804
startup ss_3v6_cold trise=1e-06: settle_ns=6.0027
startup ff_3v0_hot trise=1e-07: settle_ns=19.858
startup ff_3v0_hot trise=1e-06: settle_ns=2.8149
startup ss_3v0_hot trise=1e-07: settle_ns=28.952
startup ss_3v0_hot trise=1e-06: settle_ns=7.3901
startup ss_fast_passives_cold trise=1e-07: settle_ns=20.465
startup ss_fast_passives_cold trise=1e-06: settle_ns=3.1661
startup ff_slow_passives_hot trise=1e-07: settle_ns=25.76
startup ff_slow_passives_hot trise=1e-06: settle_ns=7.8797
row noise_figure, met on the schematic: 10.8469 dB (at most 15) at ff_slow_passives_hot; 5 values from 7.5217 to 10.847
row rf_s11, met on the schematic: -10.9165 dB (at most -8) at ss_3v6_cold; 5 values from -13.19 to -10.916
row supply_current, met on the schematic: 27.58993 mA (at most 36) at ss_fast_passives_cold; 5 values from 20.984 to 27.59
row bias_startup, met on the schematic: 30.7818 ns (at most 50) at ss_3v0_hot trise=1e-08; 10 values from 0 to 30.782
row vce_breakdown, met on the schematic: 1.34336 V (at most 1.6) at ss_3v6_cold frf=8000000000.0; 10 values from 1.1875 to 1.3434
row bias_stability, met on the schematic: 56.63 deg (at least 45) at ss_3v6_cold; 5 values from 56.63 to 76.06
row noise_figure_stretch, met on the schematic: 10.8469 dB (at most 12) at ff_slow_passives_hot; 5 values from 7.5217 to 10.847
row bias_startup_slow_ramps, met on the schematic: 28.9518 ns (at most 50) at ss_3v0_hot trise=1e-07; 10 values from 2.8149 to 28.952
Not a sign-off. Schematic of rf_match, lo_match, lo_balun, if_balun, bias; runs in build/crossings/others/spec
exit status 0
```
