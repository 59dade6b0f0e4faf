Made by 'make block-currents' at commit 5c5fbe2 on 2026-12-24.
gilbert_core and rf_balun are simulated from their extracted layouts, the other blocks from
their schematics; signoff's lines say 'schematic' for such a mixed run.

```
block_currents tt: enable_ma=0.005053, sw_bias_ma=4.5, sw_rf_ma=6.536, sw_lo_ma=4.348, sw_core_ma=9.778, sum_ma=25.17, idd_ma=25.62
block_currents slow_cold: enable_ma=0.004726, sw_bias_ma=4.197, sw_rf_ma=6.259, sw_lo_ma=4.157, sw_core_ma=9.13, sum_ma=23.75, idd_ma=24.05
block_currents fast_hot: enable_ma=0.005475, sw_bias_ma=5.025, sw_rf_ma=6.996, sw_lo_ma=4.657, sw_core_ma=10.66, sum_ma=27.34, idd_ma=27.96
Not a sign-off. Schematic of rf_match, lo_match, lo_balun, if_balun, bias and 2 more; runs in build/block_currents/spec
exit status 0
```
