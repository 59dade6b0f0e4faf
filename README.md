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

## Results

The table below gives every row of the specification with the worst figure
of each corner (tt: 3.3 V, 27 C; slow_cold: ss, 3.0 V, -40 C; fast_hot: ff,
3.6 V, 85 C). Every figure comes from the schematic, the whole chain
simulated as transistors with pad and wire estimates; no block has an
extracted layout yet. The noise figure is an estimate from .noise with the
quad held switched. RUN_LINE

TABLE

model_agreement has no figure because the Verilog-A model is not built yet.
It stands in `signoff/pending` with the other parts still to come: the model,
the drawn rf_balun and gilbert_core, the model and layout faults, the
crossings run and the datasheet.

## Blocks

Each block is one SPICE subcircuit in `cells/`, and `top/aboard_mixer.spice`
wires them with the estimated pad and wire capacitances.

| Block        | Ports                                         | Function |
|--------------|-----------------------------------------------|----------|
| rf_match     | pad out vss                                   | 25 pF DC block, 0.5 nH series inductor with Q = 10 at 5 GHz |
| lo_match     | pad out vss                                   | Same as rf_match, for the LO |
| rf_balun     | in outp outn vb vgt vgc vcc vss               | 80 ohm termination, degenerated pair of 8 npn13G2 a side, 6 mA, 13 dB single-ended to differential |
| lo_balun     | in outp outn vb vgt vgc vcc vss               | Same topology, 4 mA, DC-coupled to the quad bases |
| gilbert_core | rfp rfn lop lon outp outn vbp vgt vgc vcc vss | AC-coupled RF pair of 4 npn13G2 a side, 190 ohm bridged degeneration, cascoded sinks, cross-coupled quad, 310 ohm loads |
| if_balun     | inp inn out vbce vgt vgc vcc vss              | Balanced push-pull of a CC and a CE stage, 36 ohm series resistor and DC block to the 50 ohm port |
| bias         | vgt vgc vbrf vblo vbp vbce vcc vss            | rppd-referenced current with one regulation loop and start-up, tail gates and base levels |

The matching inductors are an ideal L with a series resistor, because the
kit has no inductor model. Everything else is a kit device: npn13G2 as
repeated single-emitter instances, sg13_lv_nmos and sg13_lv_pmos, rppd and
cap_cmim.

## Verification

`signoff` is the project's sign-off tool and must be on the PATH, with
ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of
`signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failing item is listed in `signoff/pending`, which CI
prints before the run.

| Command      | What it does |
|--------------|--------------|
| `make check` | pytest on the measurement package, then `signoff run signoff/aboard_mixer.toml` (the test command of CI) |
| `make demo`  | whole chain at RF 5 GHz and the typical corner: conversion gain and supply current |
| `make results` | the table above, from the last whole run's `values.csv` |
| `make design DECK=name` | one single-block design bench of `bench/design`, run in `build/design` |

The benches in `bench/` are plain ngspice decks of the whole chain. Their
figures are taken by the `aboardmix` package (numpy, scipy, scikit-rf), whose
own tests are in `tests/`. `bench/design/` holds the single-block design
benches, which are not part of the sign-off. The planted fault
`tests/faults/quad_lo_swapped.patch` swaps the LO of one quad pair, and the
sign-off must see the conversion gain at tt collapse.

CI_LINE

The design review and its coverage are in `doc/design_review.rst`, and the
design failures met so far in `doc/failures.rst`.
