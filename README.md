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
 en pad ─ enable ─ supply_switch headers ─ switched rail of each block
```

## 1 Results

The table below gives every row of the specification with the worst figure
of each corner (tt: 3.3 V, 27 C; slow_cold: ss, 3.0 V, -40 C; fast_hot: ff,
3.6 V, 85 C). The whole chain is simulated as transistors with pad and wire
estimates, the rf_balun and the gilbert_core from their extracted layouts
and the other blocks from their schematics, with en tied to VCC through
1 kohm. The noise figure is an estimate from .noise with the quad held
switched. Rows that the specification sets at tt alone, and the isolation
row with its 30 fixed-seed mismatch samples at tt, were not run at the other
corners. The table was made by `make results` from the clean-clone CI run of
commit cbb2015 on 2026-12-24, which ended SIGNOFF PASS for the two drawn
blocks and SIGNOFF OPEN for the whole mixer, with five rows of the project's
own in `signoff/pending` (section 1.1). The same list names the parts not
built yet (the lo_balun, if_balun, bias, enable and supply switch layouts)
and open findings: the IF CC stage's peak current on a wake, and at the
crossings of section 5 the power-down rows, the operating point of the
running benches and the start-up at ff with slow passives, 3.6 V, 85 C.
The clean-clone CI run of commit 514aad8 on 2026-12-25, whose rf_balun has
one more tie row (section 3), ended the same way, and `make results` on it
reads every figure within 0.001 of the tables below: model_agreement
0.08317 / 0.1247 / 0.1837 dB, lo_if_isolation_nominal 72.35 dB, wake_up
55.86 ns at slow_cold and wake_headroom_mos 1.380 / 1.290 / 1.537 V.

| Row | Limit | tt (extracted) | slow_cold (extracted) | fast_hot (extracted) | Status |
|---|---|---|---|---|---|
| function_tt | >= 3 dB | 7.672 | not run | not run | met |
| function | >= 3 dB | 7.672 | 9.539 | 6.804 | met |
| conversion_gain | >= 3 dB | 7.006 | 8.973 | 6.159 | met |
| noise_figure | <= 15 dB | 9.285 | 8.248 | 9.964 | met |
| rf_s11 | <= -8 dB | -11.97 | -10.91 | -13.17 | met |
| input_p1db | >= -18 dBm | -11.54 | not run | not run | met |
| lo_if_isolation | >= 30 dB | 45.17 | not run | not run | met |
| supply_current | <= 36 mA | 25.62 | not run | not run | met |
| bias_startup | <= 50 ns | 38.58 | 34.75 | 38.71 | met |
| vce_breakdown | <= 1.6 V | 1.248 | 1.321 | 1.221 | met |
| bias_stability | >= 45 deg | 67.17 | 77.59 | 66.47 | met |
| model_agreement | <= 1 dB | 0.08316 | 0.1247 | 0.1836 | met |
| noise_figure_stretch | <= 12 dB | 9.285 | not run | not run | met (stretch) |
| gain_10g_stretch | >= 0 dB | 6.484 | 8.871 | 5.643 | met (stretch) |

model_agreement compares the Verilog-A model, fitted at each corner from the
blocks, with the transistor chain at RF 5 GHz (section 4).

### 1.1 Rows of the project's own

The project's configuration adds the rows below, from the same run. The
power-down rows are explained in section 2.1. Five of them are missed and
stand in `signoff/pending` with their best figures, after the attempts
recorded in `doc/failures.rst` (section 9).

| Row | Limit | tt (extracted) | slow_cold (extracted) | fast_hot (extracted) | Status |
|---|---|---|---|---|---|
| bias_startup_slow_ramps | <= 50 ns | 26.46 | 34.02 | 21.95 | met |
| bias_startup_slow_hot | <= 50 ns | not run | 44.85 | not run | met |
| startup_headroom | <= 1.6 V | not run | not run | 1.325 | met |
| model_gain | >= 3 dB | 7.755 | 9.415 | 6.987 | met |
| lo_if_isolation_nominal | >= 70 dB | 72.34 | not run | not run | met |
| standby_current | <= 20 uA | 0.01737 | 0.0004843 | 1.119 | met |
| wake_up | <= 50 ns | 46.47 | 55.85 | 46.9 | missed |
| en_threshold_rising | <= 0.9 V | 0.7156 | 0.8106 | 0.6203 | met |
| en_threshold_falling | >= 0.3 V | 0.5467 | 0.6681 | 0.4245 | met |
| en_hysteresis | >= 0.1 V | 0.1689 | 0.1424 | 0.1958 | met |
| standby_headroom | <= 1.6 V | 0.1286 | 0.1108 | 0.1548 | met |
| standby_headroom_mos | <= 1.3 V | 0.08591 | 0.07423 | 0.1015 | met |
| standby_headroom_hv | <= 3.6 V | 3.3 | 3 | 3.6 | met |
| standby_headroom_hv_junction | <= 3.6 V | 3.3 | 3 | 3.6 | met |
| sleep_headroom | <= 1.6 V | 1.316 | 1.422 | 1.172 | met |
| sleep_headroom_mos | <= 1.3 V | 1.218 | 1.15 | 1.267 | met |
| sleep_headroom_hv | <= 3.6 V | 3.824 | 3.811 | 3.838 | missed |
| wake_headroom | <= 1.6 V | 1.459 | 1.556 | 1.296 | met |
| wake_headroom_mos | <= 1.3 V | 1.379 | 1.29 | 1.536 | missed |
| wake_headroom_hv | <= 3.6 V | 3.497 | 3.205 | 3.767 | missed |
| mos_headroom | <= 1.3 V | 1.088 | 1.114 | 1.256 | met |
| hv_headroom | <= 3 V | 2.346 | 2.33 | 2.362 | met |
| hv_headroom_junction | <= 1.6 V | 0.0001472 | 0.0001138 | 0.0001805 | met |
| hv_headroom_all | <= 3.6 V | 3.3 | 3 | 3.6 | missed |

bias_startup_slow_ramps holds start-up after 100 ns and 1 us supply ramps,
where the reference amplifier would wind up without its clamp. model_gain
holds the model's own conversion gain at RF 5 GHz to the specification's
3 dB, so that a circuit slip which the model follows is still caught.
lo_if_isolation_nominal is the LO-to-IF isolation without mismatch, which
guards the balance of the drawn core's crossed LO and output bands; the
30-sample row beside it reads 45.17 dB at worst and 56.37 dB as the median.
The nominal figure is 72.34 dB, against 76.79 dB before the switched rails
and their headers; which change of the power-down costs the 4 dB was not
isolated. mos_headroom and
hv_headroom_all cover every MOS terminal pair of the running chain, the
headers and the enable cell included, while hv_headroom and
hv_headroom_junction hold the en input device to the sg13_hv card's own
3.0 V and 1.6 V. The standby rows cover the supply ramp with en low and the
settled standby, the sleep rows the 1 us after en falls while the mixer
runs, and the wake rows the time from the en edge to the end of a wake-up
from settled standby. bias_startup_slow_hot holds the start-up at ss, 3.0 V,
85 C, where slow rppd meets 85 C and the running current is lowest, and
startup_headroom the largest VCE over supply ramps of 100 to 150 ns at
fast_hot with en high.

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
| if_balun     | inp inn out vbce vgt vgc dis vcc vss          | Input clamp, push-pull of a CC stage and a CE stage on a capacitive divider, 36 ohm series resistor and DC block to the 50 ohm port, IF node emptied in standby |
| bias         | vgt vgc vbrf vblo vbp vbce vcc vss            | rppd-referenced current (-615 ppm/K) with one regulation loop, start-up from a cold rail and windup clamp, tail gates and base levels |
| enable       | en hdrb hdrc hdrr hdrk dis vbrf vblo vcc vss  | en input with a PMOS-diode clamp and 1 Mohm pull-down, threshold with hysteresis, falling-edge deglitch, sensed break-before-make drivers of the header gates (chain rails in the order LO, RF, core) and pull-downs |
| supply_switch | vcc vccs sw dis vss (parameter ng)           | sg13_hv PMOS header of ng 10 um fingers, 25 pF of rail decoupling, sg13_hv NMOS pull-down |

The matching inductors are an ideal L with a series resistor, because the
kit has no inductor model. Everything else is a kit device: npn13G2 as
repeated single-emitter instances, sg13_lv_nmos and sg13_lv_pmos, rppd and
cap_cmim in the chain and the bias, and sg13_hv_nmos and sg13_hv_pmos in the
enable cell and the supply switches, which alone see VCC with en low, and in
the if_balun's standby pull-down.

### 2.1 Power-down

The top level is `aboard_mixer rf lo if en vcc vss`. With en high the mixer
runs, and with en low every block is cut from the supply. Each block runs from
a rail of its own behind an sg13_hv PMOS header (`supply_switch`), sized at
0.5 mm per mA of the block's current so that every rail drops the same
11 mV at tt, with 25 pF of decoupling and an sg13_hv NMOS pull-down. The
if_balun shares the core's header, so that its CC stage rises with the
Gilbert outputs. The enable cell is the only circuit left on vcc.

| Rail | Blocks | Header (mm) |
|---|---|---|
| vcc_bias | bias | 1.8 |
| vcc_rf | rf_balun | 3.3 |
| vcc_lo | lo_balun | 2.2 |
| vcc_core | gilbert_core, if_balun | 4.9 |

en enters through a 1 kohm rppd, with two diode-connected sg13_hv PMOS as a
clamp, into an sg13_hv threshold with hysteresis. It reads 0.3 V and below
as low and 0.9 V and above as high at every corner and crossing, and a
1 Mohm pull-down holds an open en low. The rising edge is not filtered, so
the bias header turns on 2 to 3 ns after en crosses its threshold. The
falling edge passes a deglitch, so a low pulse shorter than 25 to 40 ns does
not power the chain down. The drivers sense each header's gate, so that the
pull-downs release before any header conducts, the chain headers follow the
bias header, and on a power-down the chain headers open first, then the bias
header, and only then the pull-downs close. The chain headers turn on in a
fixed order: the LO header takes the driver's node, the RF header its gate
through 500 ohm and the core header through 700 ohm. The LO rail, which lifts
the quad bases, then leads on every supply ramp and wake, and the core rail,
whose loads lift the quad collectors, comes last; a PMOS on each gate turns
the three off together. In standby an sg13_hv NMOS on the pull-down line
empties the if_balun's IF node and DC block. The enable cell's own figures
come from the en_thresholds bench, on the enable cell with the four headers
as its load.

The power-down figures at the three corners are listed below (clean-clone CI
run of commit cbb2015). The standby current is the supply current with en at
0.3 V through 1 kohm, split by the instance that draws it from vcc. The
wake-up runs from a 1 ns en edge to 0.9 V until the supply current is within
2 % and vgt, vgc, vbrf, vblo, vbp and vbce are within 10 mV of their running
values, and the inrush charge is the charge drawn above the running current.
The en figures come from the en_thresholds bench.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Standby current (uA) | 0.017 | 0.0004 | 1.12 |
| enable cell (uA) | 0.014 | 0.0004 | 0.85 |
| headers, four together (uA) | 0.003 | 0.0001 | 0.27 |
| Supply current, running (mA) | 25.62 | 24.05 | 27.96 |
| en rising threshold (V) | 0.716 | 0.811 | 0.620 |
| en falling threshold (V) | 0.546 | 0.668 | 0.424 |
| Hysteresis (V) | 0.169 | 0.143 | 0.196 |
| Shortest high pulse that wakes the IP (ns) | 0.2 | 0.3 | 0.2 |
| Shortest low pulse that powers it down (ns) | 25.1 | 30.1 | 25.1 |
| en threshold to bias header on (ns) | 2.29 | 2.63 | 2.08 |
| Wake-up (ns) | 46.5 | 55.8 | 46.9 |
| Inrush peak (mA) | 111.8 | 93.5 | 130.3 |
| Inrush charge (nC) | 0.76 | 0.63 | 0.86 |
| en falling to supply under 1 % of running (ns) | 47.6 | 51.7 | 43.1 |

The running supply current at slow_cold and fast_hot is from `make
block-currents` (commit 5c5fbe2), and at tt from the CI run; it includes about
0.45 mA into the en clamp, because the benches drive en from VCC through
1 kohm. The shortest low pulse is the first of 5 ns steps that powers the
chain down, so the real figure lies up to 5 ns lower.

The device limits hold in standby, after en falls and through a wake-up from
settled standby for every HBT and for every sg13_lv device of the chain and
the bias cell, with these exceptions, each in `signoff/pending` with its
attempts. The wake-up misses 50 ns at slow_cold (55.8 ns), because vbrf and
vblo follow the bias cell's replica level, which settles with the reference
current 50 to 55 ns after the edge; at tt and fast_hot it takes 46.5 and
46.9 ns. On a wake the gilbert_core's sink cascodes reach 1.380 V at tt and
1.536 V at fast_hot (source to bulk), because the rf_balun outputs rise with
their rail and kick the RF pair bases through the core's 4 pF couplings. The
enable cell holds the whole supply across some sg13_hv pairs, and gate kicks
push inner stack nodes past a rail (3.838 V after en falls, 3.767 V on a wake
and 3.6004 V running, at fast_hot). After en falls the kicks reach 3.82 V at
tt and 3.81 V at slow_cold as well, up to 0.8 V past a rail. On a wake at
fast_hot the four IF CC devices carry up to 8.0 mA each and stay over the
ICMAX of 3.5 mA for about 10 ns, read through a 0 V source in series with one
CC collector in a copy of the wake-up bench, because the core rail charges
the if_balun's DC block and collector decoupling through them as it rises.
A wake after a sleep of 300 ns takes the if_balun's CC device past 1.6 V at
slow_cold (1.750 V, `make short-sleep`), and a supply ramp to 3.6 V at -40 C
with en high takes the rf_balun and lo_balun pair HBTs past it on ramps of
30 to 100 ns (up to 1.704 V, `make cold-ramps`); the specification holds
breakdown at the fast, high-supply, hot corner, where the ramps of 100 to
150 ns read 1.33 V at most.

## 3 Drawn blocks

The rf_balun and the gilbert_core are drawn by one KLayout script each
(`layout/rf_balun.py`, `layout/gilbert_core.py`) from the kit's PCells, with
the drawing steps they share in `layout/steps.py`, and `make layout` writes
their GDS to `build/gds`. Each has a configuration of kind analog in
`signoff/` with DRC, LVS, C-only extraction and one row of its own, whose
bench includes the bias cell and the neighbouring blocks as schematics. The
whole mixer's configuration simulates both from their extracted netlists.
The figures below come from the clean-clone CI run of commit 514aad8, on
the extracted layouts.

| Block        | Size              | Wiring  | Row        | Limit    | tt      | slow_cold | fast_hot |
|--------------|-------------------|---------|------------|----------|---------|-----------|----------|
| rf_balun     | 388 x 160 um      | 570 fF  | balun_gain | >= 7 dB  | 8.48    | 9.22      | 7.78     |
| gilbert_core | 192 x 95 um       | 393 fF  | core_gain  | >= 3.5 dB| 4.19    | 5.63      | 3.75     |

balun_gain is the differential rf_balun output over the RF source EMF at
5 GHz. core_gain is the differential 200 MHz at the core outputs over the
differential 5 GHz at the RF pair inputs. The rf_balun interleaves the driven
and the AC-grounded sides of its pair between a tied-off dummy at each end.
The gilbert_core places its quad as a common-centroid cross-quad with
dummies at the row ends, and its RF pair interleaved about the degeneration
resistor. Its lower quad row is flipped, so that both rows face one band of
vss, lop, vss, lon and vss on Metal3. lop and lon cross at the centre line,
the two output pairs cross the same way, and the cn track runs 3 um past its
outer collectors to match cp. Without mismatch the LO-to-IF isolation is
72.34 dB (lo_if_isolation_nominal; 76.79 dB before the switched rails),
against 66.7 dB before the bands were crossed.

Both cells are ready to be placed:

- Every port is a shape on its metal's pin purpose at the cell edge, with
  its label.
- Every HBT row has a vss-tied ptap1 row beside it, wired to vss on metal,
  and every dummy is strapped to its tap row. The rf_balun has one more row
  between its cascode and its mirror.
- Every part of N+ Activ outside NWell lies within 20 um of a substrate tie:
  the kit's latch-up rule LU.b read for each part of a shape, where the
  kit's deck, which signoff runs, passes a shape that comes within 20 um of
  a tie anywhere. The farthest part lies 12.62 um from a tie in the
  rf_balun and 18.62 um in the gilbert_core, as each script prints it
  (`make layout`).
- Every strap and cut array carries its design current with twice the
  margin of the current-density rules of the kit's technology LEF (Metal1
  1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um, 0.4 mA a Via1 to
  Via4 cut, 1.4 mA a TopVia1 cut). Each script prints its table and fails if
  a ratio exceeds 0.5, a pin is not at the edge or a part of N+ Activ is
  more than 20 um from a tie. The design currents are the fast_hot ones
  with some margin (a 7.2 mA tail in the rf_balun, 2.2 mA sinks in the
  core).

The tables below are printed by the two layout scripts (`make layout`, into
`build/gds/*.density.md`). Current is the largest design current on the
path, and the strap and cut columns name the entry with the tightest ratio.

rf_balun:

| Path | Current (mA) | Narrowest strap | Fewest cuts | Ratio |
|---|---|---|---|---|
| collector, each HBT | 0.45 | Metal1 1.85 um | 4 x Via2 | 0.28 |
| emitter, each HBT | 0.45 | Metal2 0.70 um | 7 x Via1 | 0.32 |
| outn bus | 1.80 | Metal3 1.90 um | none | 0.47 |
| outp bus | 1.80 | Metal3 1.90 um | none | 0.47 |
| tail bus, each half | 3.60 | Metal2 4.50 um | none | 0.40 |
| load, outn | 3.60 | Metal2 4.00 um | 27 x Via1 | 0.45 |
| load, outn, Metal1 beside the contacts | 1.20 | Metal1 3.96 um | none | 0.30 |
| load, outp | 3.60 | Metal2 4.00 um | 27 x Via1 | 0.45 |
| load, outp, Metal1 beside the contacts | 1.20 | Metal1 3.96 um | none | 0.30 |
| common-mode resistor | 7.20 | Metal2 11.00 um | 57 x Via1 | 0.33 |
| common-mode resistor, Metal1 beside the contacts | 2.40 | Metal1 7.96 um | none | 0.30 |
| vcc | 7.20 | Metal2 7.60 um | none | 0.47 |
| tail drop | 7.20 | Metal2 7.60 um | 42 x Via1 | 0.47 |
| tail drop, Metal1 beside the contacts | 2.40 | Metal1 5.96 um | none | 0.40 |
| cascode source, each strip | 0.36 | Metal2 0.50 um | 28 x Via1 | 0.36 |
| cascode drain, each strip | 0.36 | Metal2 0.50 um | 28 x Via1 | 0.36 |
| mirror source, each strip | 0.36 | Metal2 0.50 um | 28 x Via1 | 0.36 |
| mirror drain, each strip | 0.36 | Metal2 0.50 um | 28 x Via1 | 0.36 |
| cascode drains, each half | 3.60 | Metal2 4.00 um | none | 0.45 |
| cascode source to mirror drain | 0.36 | Metal2 1.34 um | none | 0.13 |
| vss | 7.20 | Metal2 9.00 um | none | 0.40 |

gilbert_core:

| Path | Current (mA) | Narrowest strap | Fewest cuts | Ratio |
|---|---|---|---|---|
| RF collectors | 0.55 | Metal2 0.80 um | 4 x Via2 | 0.34 |
| RF emitters | 0.55 | Metal2 0.60 um | 3 x Via2 | 0.46 |
| cp and cn tracks | 1.10 | Metal3 1.20 um | none | 0.46 |
| emitter tracks | 2.20 | Metal3 2.40 um | none | 0.46 |
| quad collectors | 1.10 | Metal1 2.40 um | 6 x Via1 | 0.46 |
| quad emitters | 1.10 | Metal4 1.20 um | 6 x Via3 | 0.46 |
| output tracks | 1.10 | Metal3 1.20 um | 6 x Via3 | 0.46 |
| output joins | 1.10 | Metal4 1.20 um | 6 x Via3 | 0.46 |
| load terminals | 2.20 | Metal1 4.60 um | 12 x Via1 | 0.48 |
| vcc rail | 2.20 | Metal3 2.40 um | none | 0.46 |
| vcc pin | 4.40 | TopMetal1 4.60 um | 24 x Via3 | 0.46 |
| tail fingers | 0.22 | Metal1 0.70 um | 3 x Via1 | 0.31 |
| tail source bar | 0.22 | Metal1 1.20 um | none | 0.18 |
| tail drain bar | 1.10 | Metal2 1.40 um | none | 0.39 |
| cascode fingers | 0.29 | Metal1 0.70 um | 3 x Via1 | 0.42 |
| cascode source bar | 0.73 | Metal1 1.60 um | none | 0.46 |
| cascode drain bar | 1.10 | Metal2 1.40 um | none | 0.39 |
| tail to vss | 2.20 | none | 80 x Via1 | 0.07 |
| tail to cascode | 1.10 | Metal2 1.20 um | 6 x Via1 | 0.46 |
| cascode to emitters | 1.10 | Metal4 1.20 um | 6 x Via2 | 0.46 |
| vss rail | 2.20 | Metal2 2.60 um | none | 0.42 |

`make layout-plots` draws the pictures in `doc/plots`.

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
signoff's own lines, failures too. The quad-noise, iip3, maps and
block-product records were made before power-down by switched rails, so
their figures belong to the chain of their own commit; the others are of the
chain as it stands (commits 2780b87 and 5c5fbe2, whose change after 2780b87
is the format of the records).

| Target | What it runs | Result |
|---|---|---|
| `make crossings` | conversion at 5 GHz, s11, noise, current, startup, headroom and bias_loop at ss 3.6 V -40 C, ff 3.0 V 85 C, ss 3.0 V 85 C, and ss and ff with res, cap and hbt at the opposite extremes | At ff with slow passives, 3.6 V, 85 C the running benches find no operating point from the running-state node guesses (at commit 882a3ef too), and the start-up after a 10 ns ramp takes 50.6 ns (53.8 ns at 882a3ef); both stand in `signoff/pending`. At ss 3.0 V 85 C the start-up takes 44.8 ns. At the other four crossings every row of the specification held: gain at 5 GHz 5.25 dB at worst (ss 3.0 V 85 C), NF 10.84 dB, S11 -10.91 dB, supply current 28.8 mA, largest running VCE 1.346 V, largest forward VBC 0.285 V at a peak and smallest VCB 17 mV at DC (ss with fast passives at -40 C), phase margin 57.8 deg. On ramps of 100 and 120 ns at ss 3.6 V -40 C an rf_balun pair HBT reads 1.633 and 1.605 V (commit 2780b87) |
| `make overdrive` | headroom bench at RF -18, -10, 0 and +5 dBm, RF 1 and 8 GHz, slow_cold and fast_hot | Up to -10 dBm every device holds its limit: VCE 1.560 V at most (the if_balun CE stage at slow_cold, RF 1 GHz) and sg13_lv pairs 1.288 V at most. At 0 and +5 dBm the rf_balun's tail cascode passes the 1.3 V sg13_lv limit at fast_hot, RF 1 GHz (1.485 and 1.635 V drain to bulk), while every VCE stays at or below 1.574 V and the forward VBC of the rf_balun reaches 0.91 V (commit 5c5fbe2) |
| `make startup-mismatch` | startup bench (10 ns ramp), 30 fixed-seed mismatch samples at tt and slow_cold | Every sample starts: 36.8 to 39.8 ns at tt and 32.9 to 37.2 ns at slow_cold after the end of the ramp, with VCE 1.51 and 1.56 V at most (commit 2780b87) |
| `make wakeup-mismatch` | wakeup bench, 30 fixed-seed mismatch samples at tt and slow_cold | Every sample wakes, in 44.6 to 47.8 ns at tt and 54.4 to 58.7 ns at slow_cold, so every slow_cold sample misses the 50 ns of wake_up. The wake-up VCE stays at 1.49 V and 1.56 V at most, the sg13_lv pairs reach 1.39 V at tt and 1.30 V at slow_cold (commit 2780b87) |
| `make power-down-crossings` | standby, wakeup, sleep and en_thresholds at the five crossings of `make crossings` | Thresholds 0.594 to 0.833 V rising and 0.405 to 0.681 V falling, hysteresis 0.141 V or more, standby current 1.12 uA at most. After en falls at ss 3.6 V -40 C the enable cell's xdp2 takes 4.559 V drain to bulk, because the operating point leaves its floating inner node at 0 V and run and nb kick it 0.96 V below vss, and the sg13_lv pairs reach 1.301 V; at ff with slow passives, 3.6 V, 85 C the sleep bench finds no operating point and the standby hv pairs reach 3.601 V. The wake-up takes 45.8 to 58.4 ns, and the wake MOS and sg13_hv rows miss as at the corners (commit 2780b87) |
| `make short-sleep` | wakeup bench with en high from the start and low for 300 ns before the wake, three corners | Largest VCE 1.518 / 1.750 / 1.288 V at tt / slow_cold / fast_hot: the if_balun's CC device passes 1.6 V at slow_cold, because the core rail lifts its collector ahead of the emitter, which charges the DC block. The wake-up takes 54.7 / 63.1 / 47.3 ns (commit 5c5fbe2) |
| `make cold-ramps` | startup bench, ramps of 30, 60, 100 and 150 ns to 3.6 V at -40 C with the tt, slow_cold and fast_hot process sets | The rf_balun and lo_balun pair HBTs pass 1.6 V on ramps of 30 to 100 ns: up to 1.688 V (tt), 1.704 V (ss) and 1.644 V (ff), 1.565 V or less on 150 ns ramps; the start-up takes 32.6 ns at most (commit 5c5fbe2) |
| `make quad-noise` | .noise at the IF with the quad held at 32 phases of one LO cycle (LO -5 dBm at 4.8 GHz, RF 5 GHz), tt, slow_cold and fast_hot | The quad's switching noise adds a noise factor of 1.51, 0.95 and 2.16, so the NF estimate goes from 9.28 to 10.00 dB at tt, 8.37 to 8.94 dB at slow_cold and 9.96 to 10.82 dB at fast_hot |
| `make iip3` | two_tone bench at tt, RF 1, 5 and 8 GHz, two tones 50 MHz apart at -30 and -24 dBm each, and the same at 5 GHz with the tones 100 MHz apart for comparison | IIP3 -0.85, -0.87 and -0.77 dBm at RF 1, 5 and 8 GHz (lower level, larger IM3 product), with IM3 slopes of 3.05 to 3.10 and the IM3 products 44 dB or more above the floor. With the tones 100 MHz apart the IM3 products share their bins with second-order IF products, and the slopes read 3.64 and 3.68 |
| `make maps` | the model bench at tt, slow_cold and fast_hot, then the model at RF 0.5 to 10 GHz in 0.5 GHz steps: a -30 dBm tone for the gain, two tones 50 MHz apart at -30 and -24 dBm for the IIP3 | Model gain 7.29 to 7.99 dB (tt), 8.51 to 8.81 dB (slow_cold) and 6.47 to 7.25 dB (fast_hot) over 1 to 8 GHz. Model IIP3 at 1, 5 and 8 GHz: -0.36, -0.21 and 0.22 dBm at tt, against -0.85, -0.87 and -0.77 dBm on the transistors (`make iip3`), so within 1 dB. At slow_cold the model's IM3 slope is 3.8, off 3:1, because its third-order term nearly vanishes there (doc/records/maps.csv, doc/plots/model_*_map.png) |
| `make block-product` | the model bench at tt with the comparison at RF 1 and 8 GHz | The model, which is the product of the loaded blocks, reads 7.95 and 7.28 dB against 8.10 and 6.95 dB on the transistor chain: 0.15 and 0.34 dB apart |
| `make block-currents` | one transient with the LO running, a 0 V sense source in each header's and the enable cell's vcc, three corners | tt: vcc_rf 6.54, vcc_lo 4.35, vcc_core 9.78 (gilbert_core and if_balun), vcc_bias 4.50 and the enable cell 0.005 mA, 25.62 mA with the en clamp; 24.05 mA at slow_cold and 27.96 mA at fast_hot (commit 5c5fbe2) |

The quad-noise bench (`aboardmix/quad_noise.py`) takes the quad's base
waveform from a transient, holds the quad at each phase with the DC current
that the noise bench uses, and averages the IF noise of the quad and the LO
path over the cycle. Its excess over the fully held quad is referred to the
input through the conversion gain, as the noise bench refers the IF-side
noise. The result is still an estimate. It leaves out the folding of RF-side
noise from the LO harmonics and the correlation of cyclostationary noise, and
it takes every phase as settled. The LO path through the quad is included and
adds less than 1e-4 to the noise factor.

The absolute maximum RF input is -10 dBm, the highest level swept at which every device holds its limit (`make overdrive`): the largest VCE is 1.56 V against the 1.6 V BVCEO of npn13G2 and the largest sg13_lv pair 1.29 V. At 0 and +5 dBm the rf_balun's tail MOS passes the 1.3 V sg13_lv limit at fast_hot, RF 1 GHz, and at +5 dBm the card's 1.6 V drain to bulk as well. Above compression the base-collector junctions of the rf_balun and the quad are forward biased by up to 0.9 V, which saturates them while their VCE stays inside the limit.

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
| `make results` | the table of section 1 from the last whole run, or from runs given as `LABEL=values.csv` |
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

Four planted faults are [[fault]] entries, each a patch that signoff applies
to a copy. `tests/faults/quad_lo_swapped.patch` swaps the LO of one quad pair
in the gilbert_core layout script, which function_tt must show (the gain at
tt falls to -17.9 dB), and `tests/faults/quad_device_miswired.patch` miswires
one quad device in the same script, which LVS must catch.
`tests/faults/if_series_long.patch` types the if_balun series resistor at ten
times its length. The model refits from the faulty block and still agrees
with the transistors, so model_agreement cannot catch it, and the model's own
gain row model_gain must. `tests/faults/lo_balun_unswitched.patch` wires the
lo_balun to vcc instead of its switched rail, which standby_headroom must
catch: with en low its collectors stand at VCC over emitters held near 0 V
(2.30 to 2.54 V in the CI run). One more patch is applied by the pytest
suite: `tests/faults/rf_balun_middle_tap_missing.patch` leaves out the tap
row between the rf_balun cascode and mirror, and `tests/test_layout.py`
requires the layout script to refuse it, naming the two parts of N+ Activ
beyond 20 um of a tie. The IP has no logic,
because its bias, switching and conversion are analog, so no logic testbench,
flow or logic fault applies.

The datasheet, `doc/datasheet.rst`, gives every figure of the IP with its
source (model, schematic or extracted layout) and the run that made it.

`.ci/run` installs the system packages it needs, checks the tools and runs
`make check` with an empty HOME, and fails on SIGNOFF FAIL or ERROR. On 8
cores the whole CI run, from a clean clone with an empty HOME, took 2476 s
(commit cbb2015): 207 pytest tests passed, the rf_balun and the gilbert_core
ended SIGNOFF PASS and the whole mixer SIGNOFF OPEN, with its three faults
caught in 1011 s. The run of commit 514aad8 on 2026-12-25 ended the same
way with 222 pytest tests in 4378 s, its faults caught in 1748 s; the median run
of each bench took 1.4 to 2.4 times as long, the serial compression sweep
1356 s against 677 s on a netlist that differs only by one tie row, so the
machine ran at about half the speed. The wall time of each bench in the
run of cbb2015, from `python3 -m aboardmix.walltime
build/signoff/aboard_mixer/spec`, is listed below. Runs go
in parallel, and the compression sweep's eight serial transients set the
length of the spec check (1339 s). The power-down benches cost one short
transient a corner each. Alone on the machine, one transient of the
conversion bench at tt took 43 s with both drawn blocks extracted and 22 s on
the schematic (commit 86327ff); the all-extracted transient is not timed yet,
because five blocks are still schematics.

| Bench | Runs | Median run (s) | Longest run (s) | Sum (core-s) |
|---|---|---|---|---|
| bias_loop | 3 | 33.5 | 47.4 | 95 |
| compression | 1 | 677.1 | 677.1 | 677 |
| conversion | 15 | 84.7 | 110.4 | 1270 |
| current | 1 | 82.4 | 82.4 | 82 |
| en_thresholds | 3 | 16.8 | 17.1 | 49 |
| headroom | 6 | 88.0 | 96.0 | 516 |
| isolation | 31 | 83.8 | 101.6 | 2643 |
| model | 3 | 485.3 | 690.5 | 1556 |
| noise | 3 | 115.2 | 133.2 | 351 |
| s11 | 3 | 12.1 | 16.3 | 35 |
| sleep | 3 | 24.2 | 29.3 | 70 |
| standby | 3 | 5.8 | 6.7 | 18 |
| startup | 15 | 20.3 | 32.6 | 321 |
| wakeup | 3 | 14.4 | 16.9 | 44 |

The design review and its coverage are in `doc/design_review.rst`, and the
design failures met so far in `doc/failures.rst`.
