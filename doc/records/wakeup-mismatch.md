Made by 'make wakeup-mismatch' at commit f7ba587 on 2026-12-24.
gilbert_core and rf_balun are simulated from their extracted layouts, the other blocks from
their schematics; signoff's lines say 'schematic' for such a mixed run.

```
wakeup tt: inrush_peak_ma=127.45, inrush_charge_nc=0.78003, wake_ns=57.722, vce_max_v=1.5626, mos_max_v=3.1483, hv_max_v=3.4946
wakeup slow_cold: inrush_peak_ma=113.95, inrush_charge_nc=0.61524, wake_ns=64.563, vce_max_v=1.7255, mos_max_v=2.9231, hv_max_v=3.204
wakeup tt mismatch: inrush_peak_ma=126.32..128.72(sigma 0.634), inrush_charge_nc=0.75294..0.81222(sigma 0.0123), wake_ns=55.622..61.001(sigma 1.24), vce_max_v=1.5478..1.5797(sigma 0.0089), mos_max_v=3.137..3.1653(sigma 0.00758), hv_max_v=3.4917..3.4978(sigma 0.00156)
wakeup slow_cold mismatch: inrush_peak_ma=113.28..115.16(sigma 0.47), inrush_charge_nc=0.57844..0.65776(sigma 0.0159), wake_ns=53.767..68.766(sigma 3.16), vce_max_v=1.7095..1.7396(sigma 0.0081), mos_max_v=2.9128..2.9367(sigma 0.00652), hv_max_v=3.2011..3.2066(sigma 0.00136)
row wake_up, missed on the schematic: 64.5627 ns (at most 50) at slow_cold; 2 values from 57.722 to 64.563, 2 outside
row wake_headroom, missed on the schematic: 1.72552 V (at most 1.6) at slow_cold; 2 values from 1.5626 to 1.7255, 1 outside
row wake_headroom_mos, missed on the schematic: 3.14833 V (at most 1.3) at tt; 2 values from 2.9231 to 3.1483, 2 outside
row wake_headroom_hv, met on the schematic: 3.49463 V (at most 3.6) at tt; 2 values from 3.204 to 3.4946
row wakeup_mismatch, missed on the schematic: 68.7665 ns (at most 50) at slow_cold sample 21; 60 values from 53.767 to 68.766, 60 outside
Not a sign-off. Schematic of enable, supply_switch, rf_match, lo_match, lo_balun and 2 more; runs in build/wakeup_mismatch/spec
exit status 1
```
