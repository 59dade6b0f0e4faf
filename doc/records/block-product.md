Made by 'make block-product' at commit 6a3b62d on 2026-12-23.
gilbert_core and rf_balun are simulated from their extracted layouts, the other blocks from
their schematics; signoff's lines say 'schematic' for such a mixed run.

```
model tt frf=1000000000.0: iip3_dbm=0.4229, nf_dsb_db=9.142, lo_s11_max_db=-11.35, if_s22_db=-14.47, lo_rf_isolation_db=101.6, lo_if_nominal_db=57.3, rf_if_isolation_db=38.5, transistor_gain_db=8.104, gain_db=7.9525, gain_error_db=0.1515
model tt frf=8000000000.0: iip3_dbm=-0.5726, nf_dsb_db=9.557, lo_s11_max_db=-11.35, if_s22_db=-14.47, lo_rf_isolation_db=89.21, lo_if_nominal_db=66.59, rf_if_isolation_db=31.74, transistor_gain_db=6.9465, gain_db=7.2838, gain_error_db=0.3373
row model_agreement, met on the schematic: 0.3373 dB (at most 1) at tt frf=8000000000.0; 2 values from 0.1515 to 0.3373
row model_gain, met on the schematic: 7.2838 dB (at least 3) at tt frf=8000000000.0; 2 values from 7.2838 to 7.9525
Not a sign-off. Schematic of rf_match, lo_match, lo_balun, if_balun, bias; runs in build/block_product/spec
exit status 0
```
