Made by 'make iip3' at commit d5fe4c6 on 2026-12-23.
rf_balun and gilbert_core are simulated from their extracted layouts, the other blocks from
their schematics.

# Input IP3, two-tone transient of the whole mixer

## 1 Result

The input third-order intercept of the whole mixer at the tt corner (3.3 V, 27 C) is given below in dBm of available power per tone. The figure is taken at the lower level from the larger of the two IM3 products, and the upper level's figure stands beside it. The slopes are in dB per dB between the two levels, for the lower and the upper product.

| RF (GHz) | Spacing (MHz) | Levels (dBm) | IIP3 (dBm) | IIP3, upper level (dBm) | IM3 slopes | IF tone slopes | Least margin above floor (dB) | Status |
|---|---|---|---|---|---|---|---|---|
| 1 | 50 | -30.0, -24.0 | -0.85 | -1.08 | 3.06 / 3.10 | 0.98 / 0.98 | 44.4 | pass |
| 5 | 50 | -30.0, -24.0 | -0.87 | -1.10 | 3.06 / 3.05 | 0.98 / 0.98 | 59.3 | pass |
| 8 | 50 | -30.0, -24.0 | -0.77 | -0.99 | 3.06 / 3.05 | 0.98 / 0.98 | 69.2 | pass |

A point fails when an IM3 slope lies outside 2.7 to 3.3, an IF tone slope outside 0.9 to 1.1, or an IM3 product stands less than 30 dB above the floor at either level. A run that cannot be measured fails its point, and the error is given.

## 2 Method

Two RF tones at f_RF and f_RF + 50 MHz, each offering the same power, are driven in series through one 50 ohm source resistor, with the LO at f_RF - 200 MHz and -5 dBm (bench/two_tone.sp). The IF tones fall at 200 and 250 MHz and the IM3 products at 150 and 300 MHz. Each amplitude is an exact Fourier integral over the simulator's own time points in the last 40 ns, after 30 ns of settling, with reltol = 1e-4 and a largest step of 2 ps. Each level's intercept is P_in + (P_IF - P_IM3) / 2 for each IM3 product and the IF tone beside it. The floor is the largest bin half a spacing either side of an IM3 product, where no product of any order falls. It holds what has not settled and the part of the simulator's error that does not repeat with the tones. No run at a tighter reltol or a shorter step, which would bound the part that does, is part of this record.

The products of every run are listed below.

| RF (GHz) | Input (dBm) | IF tones (dBm) | IM3 products (dBm) | Floor (dBm) | IIP3 lower, upper product (dBm) |
|---|---|---|---|---|---|
| 1 | -30.00 | -21.92, -22.05 | -80.21, -80.84 | -125.2 | -0.85, -0.60 |
| 1 | -24.00 | -16.02, -16.15 | -61.86, -62.25 | -120.0 | -1.08, -0.95 |
| 5 | -30.00 | -22.36, -22.51 | -80.64, -80.78 | -140.0 | -0.87, -0.86 |
| 5 | -24.00 | -16.46, -16.60 | -62.27, -62.46 | -131.3 | -1.10, -1.08 |
| 8 | -30.01 | -23.08, -23.23 | -81.58, -81.70 | -150.9 | -0.76, -0.77 |
| 8 | -24.01 | -17.17, -17.32 | -63.21, -63.42 | -137.1 | -0.99, -0.96 |

## 3 Tone spacing

The tones are spaced so that no IM3 product falls on a second-order product. At a spacing of half the IF, the lower IM3 product falls on the difference of the IF tones and the upper one on the second harmonic of the lower IF tone. The same bench at such a spacing gave the points below, which do not count in the result.

| RF (GHz) | Spacing (MHz) | Levels (dBm) | IIP3 (dBm) | IIP3, upper level (dBm) | IM3 slopes | IF tone slopes | Least margin above floor (dB) | Status |
|---|---|---|---|---|---|---|---|---|
| 5 | 100 | -30.0, -24.0 | 2.42 | 0.44 | 3.68 / 3.64 | 0.98 / 0.98 | 46.0 | fail: lower IM3 slope 3.68; upper IM3 slope 3.64 |

The products of these runs are listed below.

| RF (GHz) | Input (dBm) | IF tones (dBm) | IM3 products (dBm) | Floor (dBm) | IIP3 lower, upper product (dBm) |
|---|---|---|---|---|---|
| 5 | -30.00 | -22.36, -22.75 | -88.98, -87.60 | -135.0 | 3.31, 2.42 |
| 5 | -24.00 | -16.46, -16.85 | -66.93, -65.74 | -127.2 | 1.23, 0.44 |

## 4 Runs

signoff's own lines of the runs are kept below.

```
two_tone tt frf=1000000000.0 prf=-30.0: p_in_dbm=-30, fund_low_dbm=-21.918, fund_high_dbm=-22.05, im3_low_dbm=-80.212, im3_high_dbm=-80.84, floor_dbm=-125.2, iip3_dbm=-0.85309
two_tone tt frf=1000000000.0 prf=-24.0: p_in_dbm=-24, fund_low_dbm=-16.017, fund_high_dbm=-16.15, im3_low_dbm=-61.864, im3_high_dbm=-62.249, floor_dbm=-119.96, iip3_dbm=-1.0766
two_tone tt frf=5000000000.0 prf=-30.0: p_in_dbm=-30.003, fund_low_dbm=-22.365, fund_high_dbm=-22.506, im3_low_dbm=-80.64, im3_high_dbm=-80.785, floor_dbm=-140.05, iip3_dbm=-0.8653
two_tone tt frf=5000000000.0 prf=-24.0: p_in_dbm=-24.003, fund_low_dbm=-16.462, fund_high_dbm=-16.604, im3_low_dbm=-62.275, im3_high_dbm=-62.456, floor_dbm=-131.32, iip3_dbm=-1.0963
two_tone tt frf=8000000000.0 prf=-30.0: p_in_dbm=-30.007, fund_low_dbm=-23.081, fund_high_dbm=-23.225, im3_low_dbm=-81.581, im3_high_dbm=-81.701, floor_dbm=-150.88, iip3_dbm=-0.76965
two_tone tt frf=8000000000.0 prf=-24.0: p_in_dbm=-24.007, fund_low_dbm=-17.173, fund_high_dbm=-17.318, im3_low_dbm=-63.207, im3_high_dbm=-63.418, floor_dbm=-137.1, iip3_dbm=-0.99079
Not a sign-off. Schematic of rf_match, lo_match, lo_balun, if_balun, bias; runs in build/iip3/spec
exit status 0
two_tone tt frf=5000000000.0 fsep=100000000.0 prf=-30.0: p_in_dbm=-30.003, fund_low_dbm=-22.364, fund_high_dbm=-22.751, im3_low_dbm=-88.985, im3_high_dbm=-87.6, floor_dbm=-135, iip3_dbm=2.4217
two_tone tt frf=5000000000.0 fsep=100000000.0 prf=-24.0: p_in_dbm=-24.003, fund_low_dbm=-16.461, fund_high_dbm=-16.848, im3_low_dbm=-66.933, im3_high_dbm=-65.738, floor_dbm=-127.2, iip3_dbm=0.44181
Not a sign-off. Schematic of rf_match, lo_match, lo_balun, if_balun, bias; runs in build/iip3_spacing/spec
exit status 0
```
