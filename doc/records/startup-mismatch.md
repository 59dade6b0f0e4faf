Made by 'make startup-mismatch' at commit 2780b87 on 2026-12-24.
gilbert_core and rf_balun are simulated from their extracted layouts, the other blocks from
their schematics; signoff's lines say 'schematic' for such a mixed run.

```
startup tt trise=1e-08: settle_ns=38.576, vce_max_v=1.4854
startup tt trise=1e-05: settle_ns=0, vce_max_v=1.3227
startup slow_cold trise=1e-08: settle_ns=34.749, vce_max_v=1.5554
startup slow_cold trise=1e-05: settle_ns=0, vce_max_v=1.4423
startup tt trise=1e-07: settle_ns=26.465, vce_max_v=1.4674
startup tt trise=1e-06: settle_ns=5.9228, vce_max_v=1.3279
startup slow_cold trise=1e-07: settle_ns=34.016, vce_max_v=1.6051
startup slow_cold trise=1e-06: settle_ns=13.398, vce_max_v=1.4492
startup tt temp=85 trise=1e-08 vdd=3.0: settle_ns=40.941, vce_max_v=1.3962
startup slow_cold temp=85 trise=1e-08 vdd=3.0: settle_ns=44.849, vce_max_v=1.4117
startup tt trise=1.2e-07: settle_ns=25.08, vce_max_v=1.4406
startup tt trise=1.5e-07: settle_ns=22.949, vce_max_v=1.4198
startup slow_cold trise=1.2e-07: settle_ns=34.142, vce_max_v=1.565
startup slow_cold trise=1.5e-07: settle_ns=33.277, vce_max_v=1.5221
startup tt trise=1e-08 mismatch: settle_ns=36.774..39.806(sigma 0.893), vce_max_v=1.4632..1.5067(sigma 0.00963)
startup slow_cold trise=1e-08 mismatch: settle_ns=32.876..37.161(sigma 0.945), vce_max_v=1.5515..1.5633(sigma 0.00332)
row bias_startup, met on the schematic: 38.5756 ns (at most 50) at tt trise=1e-08; 4 values from 0 to 38.576
row bias_startup_slow_ramps, met on the schematic: 34.0161 ns (at most 50) at slow_cold trise=1e-07; 4 values from 5.9228 to 34.016
row bias_startup_slow_hot, met on the schematic: 44.8486 ns (at most 50) at slow_cold temp=85 trise=1e-08 vdd=3.0; 2 values from 40.941 to 44.849
row startup_headroom, missed on the schematic: 1.60514 V (at most 1.6) at slow_cold trise=1e-07; 6 values from 1.4198 to 1.6051, 1 outside
row startup_mismatch, met on the schematic: 39.8061 ns (at most 50) at tt trise=1e-08 sample 9; 60 values from 32.876 to 39.806
Not a sign-off. Schematic of enable, supply_switch, rf_match, lo_match, lo_balun and 2 more; runs in build/startup_mismatch/spec
exit status 1
```
