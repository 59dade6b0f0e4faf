Made by 'make wakeup-mismatch' at commit 7edc9a2 on 2026-12-24.
gilbert_core and rf_balun are simulated from their extracted layouts, the other blocks from
their schematics; signoff's lines say 'schematic' for such a mixed run.

```
wakeup tt: inrush_peak_ma=124.99, inrush_charge_nc=0.81839, wake_ns=58.176, vce_max_v=1.3808, mos_max_v=1.3579, hv_max_v=3.4962
wakeup slow_cold: inrush_peak_ma=111.06, inrush_charge_nc=0.68961, wake_ns=58.197, vce_max_v=1.5498, mos_max_v=1.2626, hv_max_v=3.2056
wakeup tt mismatch: inrush_peak_ma=123.67..126.14(sigma 0.682), inrush_charge_nc=0.79098..0.85068(sigma 0.0124), wake_ns=53.033..61.581(sigma 1.97), vce_max_v=1.3688..1.3937(sigma 0.00622), mos_max_v=1.321..1.3816(sigma 0.0135), hv_max_v=3.493..3.4994(sigma 0.00159)
wakeup slow_cold mismatch: inrush_peak_ma=110.32..111.97(sigma 0.452), inrush_charge_nc=0.65465..0.7332(sigma 0.0157), wake_ns=55.422..64.835(sigma 2.05), vce_max_v=1.5373..1.5638(sigma 0.00642), mos_max_v=1.2488..1.2827(sigma 0.00598), hv_max_v=3.2027..3.2083(sigma 0.0014)
row wake_up, missed on the schematic: 58.1973 ns (at most 50) at slow_cold; 2 values from 58.176 to 58.197, 2 outside
row wake_headroom, met on the schematic: 1.54976 V (at most 1.6) at slow_cold; 2 values from 1.3808 to 1.5498
row wake_headroom_mos, missed on the schematic: 1.35795 V (at most 1.3) at tt; 2 values from 1.2626 to 1.3579, 1 outside
row wake_headroom_hv, met on the schematic: 3.49616 V (at most 3.6) at tt; 2 values from 3.2056 to 3.4962
row wakeup_mismatch, missed on the schematic: 64.8348 ns (at most 50) at slow_cold sample 26; 60 values from 53.033 to 64.835, 60 outside
Not a sign-off. Schematic of enable, supply_switch, rf_match, lo_match, lo_balun and 2 more; runs in build/wakeup_mismatch/spec
exit status 1
```
