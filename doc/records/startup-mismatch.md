Made by 'make startup-mismatch' at commit 3e97cf9 on 2026-12-23.
gilbert_core and rf_balun are simulated from their extracted layouts, the other blocks from
their schematics; signoff's lines say 'schematic' for such a mixed run.

```
startup tt trise=1e-08: settle_ns=19.79
startup tt trise=1e-05: settle_ns=0
startup slow_cold trise=1e-08: settle_ns=18.414
startup slow_cold trise=1e-05: settle_ns=0
startup tt trise=1e-07: settle_ns=19.546
startup tt trise=1e-06: settle_ns=4.4603
startup slow_cold trise=1e-07: settle_ns=28.521
startup slow_cold trise=1e-06: settle_ns=8.1071
startup tt trise=1e-08 mismatch: settle_ns=18.822..21.151(sigma 0.674)
startup slow_cold trise=1e-08 mismatch: settle_ns=16.378..31.188(sigma 5.78)
row bias_startup, met on the schematic: 19.7901 ns (at most 50) at tt trise=1e-08; 4 values from 0 to 19.79
row bias_startup_slow_ramps, met on the schematic: 28.5208 ns (at most 50) at slow_cold trise=1e-07; 4 values from 4.4603 to 28.521
row startup_mismatch, met on the schematic: 31.1877 ns (at most 50) at slow_cold trise=1e-08 sample 13; 60 values from 16.378 to 31.188
Not a sign-off. Schematic of rf_match, lo_match, lo_balun, if_balun, bias; runs in build/startup_mismatch/spec
exit status 0
```
