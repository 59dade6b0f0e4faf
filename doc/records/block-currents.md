Made by 'make block-currents' at commit 30b9892 on 2026-12-24.
gilbert_core and rf_balun are simulated from their extracted layouts, the other blocks from
their schematics; signoff's lines say 'schematic' for such a mixed run.

```
block_currents tt: enable_ma=0.005053, sw_bias_ma=4.49, sw_rf_ma=6.536, sw_lo_ma=4.349, sw_core_ma=9.778, sum_ma=25.16, idd_ma=25.61
block_currents slow_cold: enable_ma=0.004726, sw_bias_ma=4.19, sw_rf_ma=6.261, sw_lo_ma=4.159, sw_core_ma=9.13, sum_ma=23.74, idd_ma=24.05
block_currents fast_hot: enable_ma=0.005472, sw_bias_ma=4.992, sw_rf_ma=6.997, sw_lo_ma=4.657, sw_core_ma=10.66, sum_ma=27.31, idd_ma=27.93
Not a sign-off. Schematic of rf_match, lo_match, lo_balun, if_balun, bias and 2 more; runs in build/block_currents/spec
exit status 0
```
