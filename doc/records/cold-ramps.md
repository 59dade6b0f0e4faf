Made by 'make cold-ramps' at commit 5c5fbe2 on 2026-12-24.
gilbert_core and rf_balun are simulated from their extracted layouts, the other blocks from
their schematics; signoff's lines say 'schematic' for such a mixed run.

```
startup tt temp=-40.0 trise=3e-08 vdd=3.6: settle_ns=27.623, vce_max_v=1.6876
startup tt temp=-40.0 trise=6e-08 vdd=3.6: settle_ns=24.758, vce_max_v=1.6428
startup tt temp=-40.0 trise=1e-07 vdd=3.6: settle_ns=22.07, vce_max_v=1.6085
startup tt temp=-40.0 trise=1.5e-07 vdd=3.6: settle_ns=18.764, vce_max_v=1.5602
startup slow_cold temp=-40.0 trise=3e-08 vdd=3.6: settle_ns=32.562, vce_max_v=1.7036
startup slow_cold temp=-40.0 trise=6e-08 vdd=3.6: settle_ns=29.272, vce_max_v=1.6603
startup slow_cold temp=-40.0 trise=1e-07 vdd=3.6: settle_ns=26.775, vce_max_v=1.6327
startup slow_cold temp=-40.0 trise=1.5e-07 vdd=3.6: settle_ns=23.746, vce_max_v=1.5545
startup fast_hot temp=-40.0 trise=3e-08 vdd=3.6: settle_ns=23.725, vce_max_v=1.6443
startup fast_hot temp=-40.0 trise=6e-08 vdd=3.6: settle_ns=20.759, vce_max_v=1.6241
startup fast_hot temp=-40.0 trise=1e-07 vdd=3.6: settle_ns=17.878, vce_max_v=1.6442
startup fast_hot temp=-40.0 trise=1.5e-07 vdd=3.6: settle_ns=14.871, vce_max_v=1.5649
row bias_startup, met on the schematic: 32.5618 ns (at most 50) at slow_cold temp=-40.0 trise=3e-08 vdd=3.6; 12 values from 14.871 to 32.562
row bias_startup_slow_ramps, met on the schematic: 32.5618 ns (at most 50) at slow_cold temp=-40.0 trise=3e-08 vdd=3.6; 12 values from 14.871 to 32.562
row bias_startup_slow_hot, met on the schematic: 32.5618 ns (at most 50) at slow_cold temp=-40.0 trise=3e-08 vdd=3.6; 12 values from 14.871 to 32.562
row startup_headroom, missed on the schematic: 1.70359 V (at most 1.6) at slow_cold temp=-40.0 trise=3e-08 vdd=3.6; 12 values from 1.5545 to 1.7036, 9 outside
row cold_ramp_headroom, missed on the schematic: 1.70359 V (at most 1.6) at slow_cold temp=-40.0 trise=3e-08 vdd=3.6; 12 values from 1.5545 to 1.7036, 9 outside
Not a sign-off. Schematic of enable, supply_switch, rf_match, lo_match, lo_balun and 2 more; runs in build/cold_ramps/spec
exit status 1
fast_hot_temp_-40.0_trise_1.5e-07_vdd_3.6: largest vce: 1.565 V, VCE of xdut.xlo_balun.xq1e
fast_hot_temp_-40.0_trise_1e-07_vdd_3.6: largest vce: 1.644 V, VCE of xdut.xlo_balun.xq1a
fast_hot_temp_-40.0_trise_3e-08_vdd_3.6: largest vce: 1.644 V, VCE of xdut.xlo_balun.xq1a
fast_hot_temp_-40.0_trise_6e-08_vdd_3.6: largest vce: 1.624 V, VCE of xdut.xrf_balun.x119
slow_cold_temp_-40.0_trise_1.5e-07_vdd_3.6: largest vce: 1.554 V, VCE of xdut.xrf_balun.x119
slow_cold_temp_-40.0_trise_1e-07_vdd_3.6: largest vce: 1.633 V, VCE of xdut.xrf_balun.x119
slow_cold_temp_-40.0_trise_3e-08_vdd_3.6: largest vce: 1.704 V, VCE of xdut.xlo_balun.xq1a
slow_cold_temp_-40.0_trise_6e-08_vdd_3.6: largest vce: 1.660 V, VCE of xdut.xrf_balun.x119
tt_temp_-40.0_trise_1.5e-07_vdd_3.6: largest vce: 1.560 V, VCE of xdut.xlo_balun.xq1a
tt_temp_-40.0_trise_1e-07_vdd_3.6: largest vce: 1.609 V, VCE of xdut.xrf_balun.x119
tt_temp_-40.0_trise_3e-08_vdd_3.6: largest vce: 1.688 V, VCE of xdut.xlo_balun.xq1a
tt_temp_-40.0_trise_6e-08_vdd_3.6: largest vce: 1.643 V, VCE of xdut.xrf_balun.x119
```
