Made by 'make short-sleep' at commit 5c5fbe2 on 2026-12-24.
gilbert_core and rf_balun are simulated from their extracted layouts, the other blocks from
their schematics; signoff's lines say 'schematic' for such a mixed run.

```
wakeup tt tsleep=3e-07: inrush_peak_ma=113.93, inrush_charge_nc=0.80071, wake_ns=54.656, vce_max_v=1.5176, mos_max_v=1.2846, hv_max_v=3.5062
wakeup slow_cold tsleep=3e-07: inrush_peak_ma=95.811, inrush_charge_nc=0.69295, wake_ns=63.13, vce_max_v=1.7504, mos_max_v=1.2449, hv_max_v=3.2862
wakeup fast_hot tsleep=3e-07: inrush_peak_ma=131.98, inrush_charge_nc=0.85881, wake_ns=47.341, vce_max_v=1.2885, mos_max_v=1.5667, hv_max_v=3.7673
row wake_up, missed on the schematic: 63.1299 ns (at most 50) at slow_cold tsleep=3e-07; 3 values from 47.341 to 63.13, 2 outside
row wake_headroom, missed on the schematic: 1.75038 V (at most 1.6) at slow_cold tsleep=3e-07; 3 values from 1.2885 to 1.7504, 1 outside
row wake_headroom_mos, missed on the schematic: 1.56667 V (at most 1.3) at fast_hot tsleep=3e-07; 3 values from 1.2449 to 1.5667, 1 outside
row wake_headroom_hv, missed on the schematic: 3.76729 V (at most 3.6) at fast_hot tsleep=3e-07; 3 values from 3.2862 to 3.7673, 1 outside
row short_sleep_headroom, missed on the schematic: 1.75038 V (at most 1.6) at slow_cold tsleep=3e-07; 3 values from 1.2885 to 1.7504, 1 outside
Not a sign-off. Schematic of enable, supply_switch, rf_match, lo_match, lo_balun and 2 more; runs in build/short_sleep/spec
exit status 1
fast_hot_tsleep_3e-07: largest vce: 1.288 V, VCE of xdut.xrf_balun.x119
slow_cold_tsleep_3e-07: largest vce: 1.750 V, VCE of xdut.xif_balun.xq1a
tt_tsleep_3e-07: largest vce: 1.518 V, VCE of xdut.xif_balun.xq1a
```
