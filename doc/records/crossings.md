Made by 'make crossings' at commit 28cd861 on 2026-12-23.

```
conversion ss_3v6_cold frf=5000000000.0: gain_db=8.3818
conversion ff_3v0_hot frf=5000000000.0: gain_db=7.0048
conversion ss_3v0_hot frf=5000000000.0: gain_db=5.5278
conversion ss_fast_passives_cold frf=5000000000.0: gain_db=10.03
conversion ff_slow_passives_hot frf=5000000000.0: gain_db=5.5708
row function_tt, met on the schematic: 5.52775 dB (at least 3) at ss_3v0_hot frf=5000000000.0; 5 values from 5.5278 to 10.03
row function, met on the schematic: 5.52775 dB (at least 3) at ss_3v0_hot frf=5000000000.0; 5 values from 5.5278 to 10.03
row conversion_gain, met on the schematic: 5.52775 dB (at least 3) at ss_3v0_hot frf=5000000000.0; 5 values from 5.5278 to 10.03
row gain_10g_stretch, met on the schematic: 5.52775 dB (at least 0) at ss_3v0_hot frf=5000000000.0; 5 values from 5.5278 to 10.03
Not a sign-off. Schematic of rf_match, lo_match, lo_balun, if_balun, bias; runs in build/crossings/conversion/spec
exit status 0
noise ss_3v6_cold: lo_hold_v=0.41611, held_gain_db=-1.0843, nf_dsb_db=8.453
noise ff_3v0_hot: lo_hold_v=0.37718, held_gain_db=0.14124, nf_dsb_db=9.9351
noise ss_3v0_hot: lo_hold_v=0.36645, held_gain_db=-3.2833, nf_dsb_db=10.796
noise ss_fast_passives_cold: lo_hold_v=0.41764, held_gain_db=2.6867, nf_dsb_db=7.5192
noise ff_slow_passives_hot: lo_hold_v=0.37811, held_gain_db=-3.2604, nf_dsb_db=10.808
s11 ss_3v6_cold: s11_max_db=-10.916
s11 ff_3v0_hot: s11_max_db=-13.19
s11 ss_3v0_hot: s11_max_db=-11.189
s11 ss_fast_passives_cold: s11_max_db=-12.792
s11 ff_slow_passives_hot: s11_max_db=-11.191
current ss_3v6_cold: supply=-0.023425, idd_ma=23.425
current ff_3v0_hot: supply=-0.025578, idd_ma=25.578
current ss_3v0_hot: supply=-0.020992, idd_ma=20.992
current ss_fast_passives_cold: supply=-0.027599, idd_ma=27.599
current ff_slow_passives_hot: supply=-0.021838, idd_ma=21.838
startup ss_3v6_cold trise=1e-08: settle_ns=25.304
startup ss_3v6_cold trise=1e-05: settle_ns=0
startup ff_3v0_hot trise=1e-08: settle_ns=23.034
startup ff_3v0_hot trise=1e-05: settle_ns=0
startup ss_3v0_hot trise=1e-08: settle_ns=29.266
startup ss_3v0_hot trise=1e-05: settle_ns=0
startup ss_fast_passives_cold trise=1e-08: settle_ns=13.286
startup ss_fast_passives_cold trise=1e-05: settle_ns=0
startup ff_slow_passives_hot trise=1e-08: settle_ns=30.057
startup ff_slow_passives_hot trise=1e-05: settle_ns=0
headroom ss_3v6_cold frf=1000000000.0: vbc_peak_v=0.28166, vcb_dc_min_v=0.023794, vce_max_v=1.341
headroom ss_3v6_cold frf=8000000000.0: vbc_peak_v=0.21523, vcb_dc_min_v=0.023794, vce_max_v=1.3435
headroom ff_3v0_hot frf=1000000000.0: vbc_peak_v=0.22412, vcb_dc_min_v=0.025208, vce_max_v=1.1875
headroom ff_3v0_hot frf=8000000000.0: vbc_peak_v=0.17097, vcb_dc_min_v=0.025208, vce_max_v=1.1899
headroom ss_3v0_hot frf=1000000000.0: vbc_peak_v=0.20464, vcb_dc_min_v=0.052634, vce_max_v=1.2059
headroom ss_3v0_hot frf=8000000000.0: vbc_peak_v=0.15295, vcb_dc_min_v=0.052634, vce_max_v=1.2075
headroom ss_fast_passives_cold frf=1000000000.0: vbc_peak_v=0.31692, vcb_dc_min_v=0.0084274, vce_max_v=1.3109
headroom ss_fast_passives_cold frf=8000000000.0: vbc_peak_v=0.2561, vcb_dc_min_v=0.0084274, vce_max_v=1.3142
headroom ff_slow_passives_hot frf=1000000000.0: vbc_peak_v=0.21706, vcb_dc_min_v=0.063455, vce_max_v=1.2252
headroom ff_slow_passives_hot frf=8000000000.0: vbc_peak_v=0.16087, vcb_dc_min_v=0.063455, vce_max_v=1.2271
bias_loop ss_3v6_cold: iref_ua=93.25, phase_margin_deg=56.63
bias_loop ff_3v0_hot: iref_ua=103.5, phase_margin_deg=74.07
bias_loop ss_3v0_hot: iref_ua=85.69, phase_margin_deg=75.56
bias_loop ss_fast_passives_cold: iref_ua=111.9, phase_margin_deg=76.06
bias_loop ff_slow_passives_hot: iref_ua=87.05, phase_margin_deg=65.02
startup ss_3v6_cold trise=1e-07: settle_ns=20.626
startup ss_3v6_cold trise=1e-06: settle_ns=5.9848
startup ff_3v0_hot trise=1e-07: settle_ns=19.677
startup ff_3v0_hot trise=1e-06: settle_ns=2.8053
startup ss_3v0_hot trise=1e-07: settle_ns=28.72
startup ss_3v0_hot trise=1e-06: settle_ns=7.3537
startup ss_fast_passives_cold trise=1e-07: settle_ns=20.103
startup ss_fast_passives_cold trise=1e-06: settle_ns=3.049
startup ff_slow_passives_hot trise=1e-07: settle_ns=25.597
startup ff_slow_passives_hot trise=1e-06: settle_ns=7.8569
row noise_figure, met on the schematic: 10.8077 dB (at most 15) at ff_slow_passives_hot; 5 values from 7.5192 to 10.808
row rf_s11, met on the schematic: -10.9165 dB (at most -8) at ss_3v6_cold; 5 values from -13.19 to -10.916
row supply_current, met on the schematic: 27.59878 mA (at most 36) at ss_fast_passives_cold; 5 values from 20.992 to 27.599
row bias_startup, met on the schematic: 30.0567 ns (at most 50) at ff_slow_passives_hot trise=1e-08; 10 values from 0 to 30.057
row vce_breakdown, met on the schematic: 1.34352 V (at most 1.6) at ss_3v6_cold frf=8000000000.0; 10 values from 1.1875 to 1.3435
row bias_stability, met on the schematic: 56.63 deg (at least 45) at ss_3v6_cold; 5 values from 56.63 to 76.06
row noise_figure_stretch, met on the schematic: 10.8077 dB (at most 12) at ff_slow_passives_hot; 5 values from 7.5192 to 10.808
row bias_startup_slow_ramps, met on the schematic: 28.7201 ns (at most 50) at ss_3v0_hot trise=1e-07; 10 values from 2.8053 to 28.72
Not a sign-off. Schematic of rf_match, lo_match, lo_balun, if_balun, bias; runs in build/crossings/others/spec
exit status 0
```
