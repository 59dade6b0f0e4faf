Made by 'make wakeup-mismatch' at commit e0dac90 on 2026-12-23.
gilbert_core and rf_balun are simulated from their extracted layouts, the other blocks from
their schematics; signoff's lines say 'schematic' for such a mixed run.

```
wakeup tt: inrush_peak_ma=24.197, inrush_charge_nc=4.0339e-06, wake_ns=70.666
wakeup slow_cold: inrush_peak_ma=22.844, inrush_charge_nc=5.5832e-05, wake_ns=51.044
wakeup tt mismatch: inrush_peak_ma=23.021..25.111(sigma 0.572), inrush_charge_nc=0..6.7136e-05(sigma 1.94e-05), wake_ns=64.416..75.338(sigma 3.23)
wakeup slow_cold mismatch: inrush_peak_ma=21.81..23.598(sigma 0.461), inrush_charge_nc=3.7035e-13..0.00016421(sigma 4.61e-05), wake_ns=50.242..67.096(sigma 5.78)
row wake_up, missed on the schematic: 70.6663 ns (at most 50) at tt; 2 values from 51.044 to 70.666, 2 outside
row wakeup_mismatch, missed on the schematic: 75.338 ns (at most 50) at tt sample 29; 60 values from 50.242 to 75.338, 60 outside
Not a sign-off. Schematic of rf_match, lo_match, lo_balun, if_balun, bias; runs in build/wakeup_mismatch/spec
exit status 1
```
