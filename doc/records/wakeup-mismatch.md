Made by 'make wakeup-mismatch' at commit 2780b87 on 2026-12-24.
gilbert_core and rf_balun are simulated from their extracted layouts, the other blocks from
their schematics; signoff's lines say 'schematic' for such a mixed run.

```
wakeup tt: inrush_peak_ma=111.83, inrush_charge_nc=0.76172, wake_ns=46.475, vce_max_v=1.4586, mos_max_v=1.3795, hv_max_v=3.4966
wakeup slow_cold: inrush_peak_ma=93.481, inrush_charge_nc=0.626, wake_ns=55.846, vce_max_v=1.5558, mos_max_v=1.2904, hv_max_v=3.2053
wakeup tt mismatch: inrush_peak_ma=110.1..113.07(sigma 0.813), inrush_charge_nc=0.73835..0.7789(sigma 0.0115), wake_ns=44.586..47.831(sigma 0.922), vce_max_v=1.4317..1.4853(sigma 0.0113), mos_max_v=1.3585..1.3936(sigma 0.00865), hv_max_v=3.4939..3.4996(sigma 0.00149)
wakeup slow_cold mismatch: inrush_peak_ma=91.983..94.731(sigma 0.72), inrush_charge_nc=0.60446..0.64709(sigma 0.0112), wake_ns=54.353..58.721(sigma 0.973), vce_max_v=1.552..1.5634(sigma 0.00331), mos_max_v=1.2685..1.3035(sigma 0.00925), hv_max_v=3.2026..3.2077(sigma 0.00125)
row wake_up, missed on the schematic: 55.8462 ns (at most 50) at slow_cold; 2 values from 46.475 to 55.846, 1 outside
row wake_headroom, met on the schematic: 1.55576 V (at most 1.6) at slow_cold; 2 values from 1.4586 to 1.5558
row wake_headroom_mos, missed on the schematic: 1.37947 V (at most 1.3) at tt; 2 values from 1.2904 to 1.3795, 1 outside
row wake_headroom_hv, met on the schematic: 3.49655 V (at most 3.6) at tt; 2 values from 3.2053 to 3.4966
row wakeup_mismatch, missed on the schematic: 58.7208 ns (at most 50) at slow_cold sample 29; 60 values from 44.586 to 58.721, 30 outside
Not a sign-off. Schematic of enable, supply_switch, rf_match, lo_match, lo_balun and 2 more; runs in build/wakeup_mismatch/spec
exit status 1
```
