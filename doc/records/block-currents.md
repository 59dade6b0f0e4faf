Made by 'make block-currents' at commit b9248b8 on 2026-12-23.
gilbert_core and rf_balun are simulated from their extracted layouts, the other blocks from
their schematics; signoff's lines say 'schematic' for such a mixed run.

```
block_currents tt: rf_balun_ma=6.562, lo_balun_ma=4.363, core_ma=3.886, if_balun_ma=5.911, bias_ma=3.573, sum_ma=24.29, idd_ma=24.29
block_currents slow_cold: rf_balun_ma=6.3, lo_balun_ma=4.183, core_ma=3.642, if_balun_ma=5.514, bias_ma=3.359, sum_ma=23, idd_ma=23
block_currents fast_hot: rf_balun_ma=7.02, lo_balun_ma=4.669, core_ma=4.218, if_balun_ma=6.466, bias_ma=3.876, sum_ma=26.25, idd_ma=26.25
Not a sign-off. Schematic of rf_match, lo_match, lo_balun, if_balun, bias; runs in build/block_currents/spec
exit status 0
```
