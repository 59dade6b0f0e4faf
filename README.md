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
                bias ─ tail gates and VCC-referenced base levels to every block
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
`make schematic` at commit {SCH_COMMIT} (schematic columns) and the
clean-clone CI run of commit {CI_COMMIT} (extracted columns), both on
2026-12-23. The CI run ended SIGNOFF OPEN, with model_agreement open.

{TABLE}

model_agreement has no figure because the Verilog-A model is not built yet.
It stands in `signoff/pending` with the other parts still to come: the model
with its gain and IIP3 maps, the model's planted fault and the datasheet.

The project's own configuration adds one row, bias_startup_slow_ramps, which
holds start-up after 100 ns and 1 us supply ramps to the same 50 ns. In the
CI run it read {SLOW_RAMPS}.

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
| bias         | vgt vgc vbrf vblo vbp vbce vcc vss            | rppd-referenced current (-615 ppm/K) with one regulation loop, start-up and windup clamp, tail gates and base levels |

The matching inductors are an ideal L with a series resistor, because the
kit has no inductor model. Everything else is a kit device: npn13G2 as
repeated single-emitter instances, sg13_lv_nmos and sg13_lv_pmos, rppd and
cap_cmim.

## 3 Drawn blocks

The rf_balun and the gilbert_core are drawn by one KLayout script each
(`layout/rf_balun.py`, `layout/gilbert_core.py`) from the kit's PCells, and
`make layout` writes their GDS to `build/gds`. Each has a configuration of
kind analog in `signoff/` with DRC, LVS, C-only extraction and one row of
its own, whose bench includes the bias cell and the neighbouring blocks as
schematics. The whole mixer's configuration simulates both from their
extracted netlists. The figures below come from the CI run of commit
{CI_COMMIT}, on the extracted layouts.

| Block        | Size              | Wiring  | Row        | Limit    | tt      | slow_cold | fast_hot |
|--------------|-------------------|---------|------------|----------|---------|-----------|----------|
| rf_balun     | 388 x 147 um      | 373 fF  | balun_gain | >= 7 dB  | {BG_TT} | {BG_SC}   | {BG_FH}  |
| gilbert_core | 192 x 89 um       | 313 fF  | core_gain  | >= 3.5 dB| {CG_TT} | {CG_SC}   | {CG_FH}  |

balun_gain is the differential rf_balun output over the RF source EMF at
5 GHz. core_gain is the differential 200 MHz at the core outputs over the
differential 5 GHz at the RF pair inputs. The gilbert_core places its quad
as a common-centroid cross-quad with dummies at the row ends, and its RF
pair interleaved about the degeneration resistor. The rf_balun interleaves
the driven and the AC-grounded sides of its pair. `make layout-plots` draws
the pictures in `doc/plots`.

![rf_balun layout](doc/plots/rf_balun_layout.png)
![gilbert_core layout](doc/plots/gilbert_core_layout.png)

## 4 Records outside CI

The runs below are make targets outside CI, with the drawn blocks extracted.
Each record in `doc/records` names the commit that made it and keeps
signoff's own lines, failures too.

| Target | What it runs | Result |
|---|---|---|
| `make crossings` | conversion at 5 GHz, s11, noise, current, startup, headroom and bias_loop at ss 3.6 V -40 C, ff 3.0 V 85 C, ss 3.0 V 85 C, and ss and ff with res, cap and hbt at the opposite extremes | {CROSSINGS} |
| `make overdrive` | headroom bench at RF -18, -10, 0 and +5 dBm, RF 1 and 8 GHz, slow_cold and fast_hot | {OVERDRIVE} |
| `make startup-mismatch` | startup bench (10 ns ramp), 30 fixed-seed mismatch samples at tt and slow_cold | {MISMATCH} |

{ABSMAX}

## 5 Verification

`signoff` is the project's sign-off tool and must be on the PATH, with
ngspice, Magic, Netgen, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`.
The last line of `signoff run` is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending`, which CI prints before the run.

| Command      | What it does |
|--------------|--------------|
| `make check` | installs the pinned Python packages, runs pytest on the measurement package, builds the layouts, then `signoff run` on `signoff/rf_balun.toml`, `signoff/gilbert_core.toml` and `signoff/aboard_mixer.toml` (the test command of CI) |
| `make demo`  | installs the same packages, builds the layouts, and runs the whole chain at RF 5 GHz and the typical corner: conversion gain and supply current |
| `make results` | the table above, from `make schematic` and the last whole run |
| `make design DECK=name` | one single-block design bench of `bench/design`, run in `build/design` |

The benches in `bench/` are plain ngspice decks of the whole chain. Their
figures are taken by the `aboardmix` package (numpy, scipy, scikit-rf), whose
own tests are in `tests/`. `bench/design/` holds the single-block design
benches, which are not part of the sign-off. Two planted faults are patches
to the gilbert_core layout script: `tests/faults/quad_lo_swapped.patch` swaps
the LO of one quad pair, which the conversion gain at tt must show, and
`tests/faults/quad_device_miswired.patch` miswires one quad device, which LVS
must catch.

`.ci/run` checks the tools and runs `make check` with an empty HOME, and
fails on SIGNOFF FAIL or ERROR. On 8 cores the whole CI run took {CI_TIME}
({CI_COMMIT}). The wall time of each bench in that run, from
`python3 -m aboardmix.walltime build/signoff/aboard_mixer/spec`, is listed
below. Runs go in parallel, and the compression sweep's eight serial
transients set the length of the spec check ({SPEC_TIME} s). One extracted
transient takes about 41 s in a loaded run, against about 25 s for the
schematic alone.

{WALLTIME}

The design review and its coverage are in `doc/design_review.rst`, and the
design failures met so far in `doc/failures.rst`.
