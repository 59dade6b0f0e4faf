# aboard-mixer

aboard-mixer is a 1 to 8 GHz down-conversion mixer IP on the IHP SG13G2
SiGe BiCMOS process. It takes a single-ended 50 ohm RF port and a
single-ended 50 ohm LO port (-5 dBm, low-side, f_LO = f_RF - 200 MHz) and
gives a single-ended 50 ohm IF port at 200 MHz, with at least 3 dB of
conversion gain across the band. Integrated active baluns take the place of
passive ones, so the whole path from pad to IF sits on one die. Noise is the
first design goal. The supply is 3.0 to 3.6 V and the temperature range is
-40 to 85 C.

```
 RF pad ─ rf_match ─ rf_balun ══ AC ══╗
                                      gilbert_core ══ if_balun ─ IF pad
 LO pad ─ lo_match ─ lo_balun ══ DC ══╝
 en pad ─────── bias ─ tail gates and VCC-referenced base levels to every block
```

## 1 Results

The table below gives every row of the specification with the worst figure
of each corner (tt: 3.3 V, 27 C; slow_cold: ss, 3.0 V, -40 C; fast_hot: ff,
3.6 V, 85 C), first with every block simulated from its schematic and then
with the rf_balun and the gilbert_core simulated from their extracted
layouts. The whole chain is simulated as transistors with pad and wire
estimates in both. The noise figure is an estimate from .noise with the quad
held switched. Rows that the specification sets at tt alone, and the
isolation row with its 30 fixed-seed mismatch samples at tt, were not run at
the other corners. The table was made by `make results` from two runs:
`make schematic` at commit 3e97cf9 (schematic columns) and the
clean-clone CI run of commit 86327ff (extracted columns), both on
2026-12-23, with the same circuits. In the extracted columns the rf_balun
and the gilbert_core come from their layouts and the other blocks from
their schematics, and model_agreement compares the model with them. The CI
run ended SIGNOFF PASS for all three configurations.

| Row | Limit | tt (schematic) | slow_cold (schematic) | fast_hot (schematic) | tt (extracted) | slow_cold (extracted) | fast_hot (extracted) | Status |
|---|---|---|---|---|---|---|---|---|
| function_tt | >= 3 dB | 8.358 | not run | not run | 7.66 | not run | not run | met |
| function | >= 3 dB | 8.358 | 9.545 | 7.415 | 7.66 | 8.77 | 6.803 | met |
| conversion_gain | >= 3 dB | 8.24 | 9.048 | 7.313 | 6.947 | 8.226 | 6.122 | met |
| noise_figure | <= 15 dB | 9.117 | 8.213 | 9.801 | 9.284 | 8.37 | 9.96 | met |
| rf_s11 | <= -8 dB | -12.01 | -10.93 | -13.24 | -11.98 | -10.92 | -13.19 | met |
| input_p1db | >= -18 dBm | -11.95 | not run | not run | -11.4 | not run | not run | met |
| lo_if_isolation | >= 30 dB | 43.18 | not run | not run | 47.87 | not run | not run | met |
| supply_current | <= 36 mA | 24.29 | not run | not run | 24.29 | not run | not run | met |
| bias_startup | <= 50 ns | 19.69 | 18.17 | 17.96 | 19.79 | 18.41 | 18.12 | met |
| vce_breakdown | <= 1.6 V | 1.264 | 1.337 | 1.201 | 1.263 | 1.336 | 1.201 | met |
| bias_stability | >= 45 deg | 66.17 | 75.81 | 65.6 | 66.18 | 75.81 | 65.6 | met |
| model_agreement | <= 1 dB | not run | not run | not run | 0.08633 | 0.05343 | 0.1864 | met |
| noise_figure_stretch | <= 12 dB | 9.117 | not run | not run | 9.284 | not run | not run | met (stretch) |
| gain_10g_stretch | >= 0 dB | 8.177 | 9.743 | 7.168 | 6.395 | 7.742 | 5.578 | met (stretch) |

model_agreement compares the Verilog-A model, fitted at each corner from the
blocks, with the transistor chain at RF 5 GHz (section 4). The project's own
row model_gain holds the model's own conversion gain at RF 5 GHz to the
specification's 3 dB, so that a circuit slip which the model follows is still
caught. In the CI run the model's gain at RF 5 GHz read 7.75, 8.72 and
6.99 dB at tt, slow_cold and fast_hot.

The project's own configuration adds one row, bias_startup_slow_ramps, which
holds start-up after 100 ns and 1 us supply ramps to the same 50 ns. In the
CI run it read 28.5 ns at worst (slow_cold, 100 ns ramp).

## 2 Blocks

Each block is one SPICE subcircuit in `cells/`, and `top/aboard_mixer.spice`
wires them with the estimated pad and wire capacitances.

| Block        | Ports                                         | Function |
|--------------|-----------------------------------------------|----------|
| rf_match     | pad out vss                                   | 25 pF DC block, 0.5 nH series inductor with Q = 10 at 5 GHz |
| lo_match     | pad out vss                                   | Same as rf_match, for the LO |
| rf_balun     | in outp outn vb vgt vgc vcc vss               | 80 ohm termination, degenerated pair of 8 npn13G2 a side, 6 mA, 13 dB single-ended to differential |
| lo_balun     | in outp outn vb vgt vgc vcc vss               | Same topology, 4 mA, 80 ohm loads, DC-coupled to the quad bases |
| gilbert_core | rfp rfn lop lon outp outn vbp vgt vgc vcc vss | AC-coupled RF pair of 4 npn13G2 a side, 170 ohm bridged degeneration, cascoded sinks, cross-coupled quad, 310 ohm loads |
| if_balun     | inp inn out vbce vgt vgc vcc vss              | Input clamp, push-pull of a CC stage and a CE stage on a capacitive divider, 36 ohm series resistor and DC block to the 50 ohm port |
| bias         | vgt vgc vbrf vblo vbp vbce en vcc vss         | rppd-referenced current (-615 ppm/K) with one regulation loop, start-up and windup clamp, tail gates and base levels, power-down from en with switched tails and held base levels |

The matching inductors are an ideal L with a series resistor, because the
kit has no inductor model. Everything else is a kit device: npn13G2 as
repeated single-emitter instances, sg13_lv_nmos and sg13_lv_pmos, rppd and
cap_cmim, and two sg13_hv_nmos at the en input, whose gates take the clamp
level of up to 1.9 V.

## 3 Drawn blocks

The rf_balun and the gilbert_core are drawn by one KLayout script each
(`layout/rf_balun.py`, `layout/gilbert_core.py`) from the kit's PCells, and
`make layout` writes their GDS to `build/gds`. Each has a configuration of
kind analog in `signoff/` with DRC, LVS, C-only extraction and one row of
its own, whose bench includes the bias cell and the neighbouring blocks as
schematics. The whole mixer's configuration simulates both from their
extracted netlists. The figures below come from the CI run of commit
86327ff, on the extracted layouts.

| Block        | Size              | Wiring  | Row        | Limit    | tt      | slow_cold | fast_hot |
|--------------|-------------------|---------|------------|----------|---------|-----------|----------|
| rf_balun     | 388 x 147 um      | 373 fF  | balun_gain | >= 7 dB  | 8.50 | 9.23   | 7.80  |
| gilbert_core | 192 x 89 um       | 313 fF  | core_gain  | >= 3.5 dB| 4.14 | 4.81   | 3.72  |

balun_gain is the differential rf_balun output over the RF source EMF at
5 GHz. core_gain is the differential 200 MHz at the core outputs over the
differential 5 GHz at the RF pair inputs. The gilbert_core places its quad
as a common-centroid cross-quad with dummies at the row ends, and its RF
pair interleaved about the degeneration resistor. The rf_balun interleaves
the driven and the AC-grounded sides of its pair. `make layout-plots` draws
the pictures in `doc/plots`.

![rf_balun layout](doc/plots/rf_balun_layout.png)
![gilbert_core layout](doc/plots/gilbert_core_layout.png)

## 4 Model

`model/aboard_mixer.va` is a Verilog-A model of the whole mixer with the
ports rf, lo, ifout and gnd, written with ddt, tanh and white_noise only.
`make model` compiles it with OpenVAF into `build/model`, and CI builds it
from source. The RF path is a transconductance with one high-pass and two
poles that limits as a tanh with its own third-order term, the LO path
drives the quad through a limiter, and the quad's steering multiplies the RF
pair current into the Gilbert load, which the IF port follows as a Thevenin
source with the LO feedthrough added. Noise is a white voltage at the RF port
and a white current at the IF port.

The model bench (`[[bench]] model`, `python3 -m aboardmix.model_bench`) fits
the 23 parameters at its corner from the blocks simulated in place in the
whole mixer, between their real neighbours and with the bias cell at the same
corner: .ac and .noise with the quad held switched, a sweep of 12 hold
currents for the quad's steering, one transient with the LO alone and two held
transients of the RF path at -16 and -6 dBm. Every fit takes a fixed number
of steps. A fourth transient, the transistor chain at RF 5 GHz, is read only
for model_agreement. The equations, the fitted parameters and the limits of
the model are in section 8 of the datasheet, `doc/datasheet.rst`.

## 5 Records outside CI

The runs below are make targets outside CI, with the drawn blocks extracted.
Each record in `doc/records` names the commit that made it and keeps
signoff's own lines, failures too.

| Target | What it runs | Result |
|---|---|---|
| `make crossings` | conversion at 5 GHz, s11, noise, current, startup, headroom and bias_loop at ss 3.6 V -40 C, ff 3.0 V 85 C, ss 3.0 V 85 C, and ss and ff with res, cap and hbt at the opposite extremes | Every row held at every crossing. Worst figures: gain at 5 GHz 5.23 dB (ss 3.0 V 85 C), NF 10.85 dB, S11 -10.92 dB, supply current 27.6 mA, start-up 30.8 ns, largest VCE 1.343 V, largest forward VBC 0.287 V at a peak and smallest VCB 7 mV at DC (ss with fast passives at -40 C), phase margin 56.6 deg |
| `make overdrive` | headroom bench at RF -18, -10, 0 and +5 dBm, RF 1 and 8 GHz, slow_cold and fast_hot | Every VCE at or below 1.562 V up to +5 dBm (the quad at slow_cold, RF 8 GHz), with the forward VBC of the rf_balun reaching 0.90 V at +5 dBm |
| `make startup-mismatch` | startup bench (10 ns ramp), 30 fixed-seed mismatch samples at tt and slow_cold | Every sample starts: 18.8 to 21.2 ns at tt and 16.4 to 31.2 ns at slow_cold after the end of the ramp |
| `make quad-noise` | .noise at the IF with the quad held at 32 phases of one LO cycle (LO -5 dBm at 4.8 GHz, RF 5 GHz), tt, slow_cold and fast_hot | The quad's switching noise adds a noise factor of 1.51, 0.95 and 2.16, so the NF estimate goes from 9.28 to 10.00 dB at tt, 8.37 to 8.94 dB at slow_cold and 9.96 to 10.82 dB at fast_hot |
| `make iip3` | two_tone bench at tt, RF 1, 5 and 8 GHz, two tones 50 MHz apart at -30 and -24 dBm each, and the same at 5 GHz with the tones 100 MHz apart for comparison | IIP3 -0.85, -0.87 and -0.77 dBm at RF 1, 5 and 8 GHz (lower level, larger IM3 product), with IM3 slopes of 3.05 to 3.10 and the IM3 products 44 dB or more above the floor. With the tones 100 MHz apart the IM3 products share their bins with second-order IF products, and the slopes read 3.64 and 3.68 |
| `make maps` | the model bench at tt, slow_cold and fast_hot, then the model at RF 0.5 to 10 GHz in 0.5 GHz steps: a -30 dBm tone for the gain, two tones 50 MHz apart at -30 and -24 dBm for the IIP3 | Model gain 7.29 to 7.99 dB (tt), 8.51 to 8.81 dB (slow_cold) and 6.47 to 7.25 dB (fast_hot) over 1 to 8 GHz. Model IIP3 at 1, 5 and 8 GHz: -0.36, -0.21 and 0.22 dBm at tt, against -0.85, -0.87 and -0.77 dBm on the transistors (`make iip3`), so within 1 dB. At slow_cold the model's IM3 slope is 3.8, off 3:1, because its third-order term nearly vanishes there (doc/records/maps.csv, doc/plots/model_*_map.png) |
| `make block-product` | the model bench at tt with the comparison at RF 1 and 8 GHz | The model, which is the product of the loaded blocks, reads 7.95 and 7.28 dB against 8.10 and 6.95 dB on the transistor chain: 0.15 and 0.34 dB apart |
| `make block-currents` | one transient with the LO running, a 0 V sense source in each block's supply, three corners | tt: rf_balun 6.56, lo_balun 4.36, gilbert_core 3.89, if_balun 5.91 and bias 3.57 mA, 24.29 mA in all |

The quad-noise bench (`aboardmix/quad_noise.py`) takes the quad's base
waveform from a transient, holds the quad at each phase with the DC current
that the noise bench uses, and averages the IF noise of the quad and the LO
path over the cycle. Its excess over the fully held quad is referred to the
input through the conversion gain, as the noise bench refers the IF-side
noise. The result is still an estimate. It leaves out the folding of RF-side
noise from the LO harmonics and the correlation of cyclostationary noise, and
it takes every phase as settled. The LO path through the quad is included and
adds less than 1e-4 to the noise factor.

The absolute maximum RF input is +5 dBm, the highest level swept, where the largest VCE is 1.56 V against the 1.6 V BVCEO of npn13G2. Above compression the base-collector junctions of the rf_balun and the quad are forward biased by up to 0.9 V, which saturates them while their VCE stays inside the limit.

## 6 Verification

`signoff` is the project's sign-off tool and must be on the PATH, with
ngspice, Magic, Netgen, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`.
The last line of `signoff run` is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending`, which CI prints before the run.

| Command      | What it does |
|--------------|--------------|
| `make check` | makes the Python environment, runs pytest on the measurement package, builds the layouts and the model, then `signoff run` on `signoff/rf_balun.toml`, `signoff/gilbert_core.toml` and `signoff/aboard_mixer.toml` (the test command of CI) |
| `make demo`  | makes the same environment, builds the layouts, and runs the whole chain at RF 5 GHz and the typical corner: conversion gain and supply current |
| `make results` | the table above, from `make schematic` and the last whole run |
| `make model` | compiles `model/aboard_mixer.va` with OpenVAF |
| `make curves` | the typical curves in `doc/plots` from the last whole run, or from the run folder given as `RUN=`. `COMMIT=` must name the commit that the run was made at, because every figure names it; the default, HEAD, is right only for a run of the checkout as it stands |
| `make design DECK=name` | one single-block design bench of `bench/design`, run in `build/design` |

The first `make` target that needs Python creates a virtual environment in
`build/venv` from the `python3` that comes first on the PATH, installs the
packages pinned in `pyproject.toml` there, and puts it first on the PATH of
every recipe, so that signoff's posts and commands use it too. Nothing is
installed into a shared Python, so a stock Debian Python that refuses
system-wide installs serves, and each clone has its own environment. `make
clean` removes it with the rest of `build/`.

The benches in `bench/` are plain ngspice decks of the whole chain. Their
figures are taken by the `aboardmix` package (numpy, scipy, scikit-rf), whose
own tests are in `tests/`. `bench/design/` holds the single-block design
benches, which are not part of the sign-off. OpenVAF must be on the PATH
too, because `make check` compiles the model before the sign-off.

Three planted faults are [[fault]] entries, each a patch that signoff applies
to a copy. `tests/faults/quad_lo_swapped.patch` swaps the LO of one quad pair
in the gilbert_core layout script, which function_tt must show, and
`tests/faults/quad_device_miswired.patch` miswires one quad device in the
same script, which LVS must catch. `tests/faults/if_series_long.patch` types
the if_balun series resistor at ten times its length. The model refits from
the faulty block and still agrees with the transistors, so model_agreement
cannot catch it, and the model's own gain row model_gain must. The IP has no
logic, because its bias, switching and conversion are analog, so no logic
testbench, flow or logic fault applies.

The datasheet, `doc/datasheet.rst`, gives every figure of the IP with its
source (model, schematic or extracted layout) and the run that made it.

`.ci/run` checks the tools and runs `make check` with an empty HOME, and
fails on SIGNOFF FAIL or ERROR. On 8 cores the whole CI run, from a clean
clone with an empty HOME, took 602 s (commit 86327ff). The wall time of
each bench in that run, from `python3 -m aboardmix.walltime
build/signoff/aboard_mixer/spec`, is listed below. Runs go in parallel, and
the compression sweep's eight serial transients set the length of the spec
check (429 s). The model bench takes about 2 minutes a corner, and the
check of the whole mixer's two planted faults took 119 s.
Alone on the machine, one transient of the conversion bench at tt took 43 s
with both drawn blocks extracted and 22 s on the schematic.

| Bench | Runs | Median run (s) | Longest run (s) | Sum (core-s) |
|---|---|---|---|---|
| bias_loop | 3 | 15.7 | 16.3 | 37 |
| compression | 1 | 323.6 | 323.6 | 324 |
| conversion | 15 | 40.4 | 48.0 | 601 |
| current | 1 | 42.9 | 42.9 | 43 |
| headroom | 6 | 38.7 | 50.4 | 237 |
| isolation | 30 | 42.6 | 49.1 | 1299 |
| model | 3 | 112.3 | 117.7 | 335 |
| noise | 3 | 44.3 | 46.4 | 133 |
| s11 | 3 | 1.6 | 1.7 | 5 |
| startup | 12 | 10.4 | 12.9 | 124 |

The design review and its coverage are in `doc/design_review.rst`, and the
design failures met so far in `doc/failures.rst`.
