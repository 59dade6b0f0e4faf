Made by 'make wakeup-mismatch' at commit f058e5f on 2026-12-23.
gilbert_core and rf_balun are simulated from their extracted layouts, the other blocks from
their schematics; signoff's lines say 'schematic' for such a mixed run.

```
wakeup tt: inrush_peak_ma=24.779, inrush_charge_nc=6.6841e-05, wake_ns=57.34
wakeup slow_cold: inrush_peak_ma=23.382, inrush_charge_nc=2.9851e-05, wake_ns=61.992
wakeup tt mismatch: inrush_peak_ma=23.575..25.625(sigma 0.486), inrush_charge_nc=1.4042e-05..0.00011849(sigma 2.73e-05), wake_ns=56.5..59.036(sigma 0.7)
wakeup slow_cold mismatch: inrush_peak_ma=22.435..24.062(sigma 0.385), inrush_charge_nc=8.5022e-06..6.4663e-05(sigma 1.57e-05), wake_ns=50.248..63.13(sigma 2.76)
row wake_up, missed on the schematic: 61.9916 ns (at most 50) at slow_cold; 2 values from 57.34 to 61.992, 2 outside
row wakeup_mismatch, missed on the schematic: 63.1301 ns (at most 50) at slow_cold sample 27; 60 values from 50.248 to 63.13, 60 outside
Not a sign-off. Schematic of rf_match, lo_match, lo_balun, if_balun, bias; runs in build/wakeup_mismatch/spec
exit status 1
```
