..
   ==============================================================================
   failures.rst   design failures met, with cause and fix
   ==============================================================================

Design failures
===============

Each failure below was met in a simulation of the block or of the whole chain.
It is kept with its cause and the fix that was made.

1 Input side
------------

1.1 Tail currents 15 % high
   The 480 um tail of the rf_balun in 24 fingers gave 6.9 mA, not 6 mA, because
   wider fingers carry more current per micron than the 8 um unit. Fix: fingers
   of about 12 um (ng = 40 and ng = 27), giving 6.08 mA and 4.05 mA.

1.2 RF noise figure 9.8 dB with four devices a side
   The base resistance of four npn13G2 a side made 55 % of the output noise.
   Fix: eight devices a side and 10 ohm of degeneration a side, giving 12.9 dB
   of balun gain and 7.9 dB noise figure for the match and balun alone.

1.3 LO imbalance of 0.9 to 2.3 dB
   The tail's common-mode current reached the unbypassed common-mode load
   through the cascode drain capacitance. Fix: 17 pF from the load midpoint to
   VCC, leaving 0.3 to 0.8 dB.

1.4 lo_balun base-collector junction 0.37 V forward at a peak (slow_cold)
   The base swing adds to the collector swing. Fix: the driven base sits on a
   25 ohm tap of the 80 ohm termination, with 130 ohm loads, at the cost of LO
   amplitude (0.15 to 0.23 V a side).

1.5 rf_balun collectors 5 mV forward at DC (slow_cold)
   The +9 % rppd of the slow corner raised the load drop. Fix: a design drop of
   0.68 V.

1.6 S11 of -9.5 dB at 7.5 GHz with a 1.2 nH match inductor
   The inductor's 57 ohm of reactance at 7.5 GHz more than cancels the
   capacitance of the balun input and the pad, so the port turns inductive at
   the top of the band. A rerun with the lossy inductor of 1.7 reads
   87 + j28 ohm at 7.5 GHz and -9.2 dB at 8 GHz. Fix: 0.5 nH (75 - j5 ohm,
   -12.0 dB worst, at 1 GHz).

1.7 Matching inductors at Q = 100
   Both matches gave their 0.5 nH a series resistance of 0.157 ohm, a tenth
   of the loss for Q = 10 at 5 GHz. Fix: the cell computes the resistance from
   its inductance (2 pi x 5 GHz x L / 10, 1.57 ohm). At tt the gain at 5 GHz
   fell from 8.21 to 8.11 dB and the worst S11 rose from -12.3 to -12.0 dB.

1.8 rf_balun reference-side junction forward at DC
   The 0.68 V load drop left only 7 mV of VCB at tt, and the spreads of the
   bias current and the rppd took it at the cold corners: xq2a was 10 mV
   forward at slow_cold and 27 mV at ss, 3.0 V, -40 C with fast passives. Fix:
   a 48 ohm common-mode load (56 ohm before), which leaves 31 mV or more at the
   three corners and five crossings. The gain at 5 GHz moved by 3 mV.

1.9 Quad base-collector junction 0.34 V forward at a peak (slow_cold)
   Once the IF balun was mended (2.6), the quad set the largest forward VBC at
   RF -18 dBm: the LO swing at its bases (0.22 V a side) adds to the IF swing
   at its collectors over a quad VCB of 0.11 V at DC. Lowering the quad bases
   instead was tried with vbp lowered by the same 50 mV, and it left the RF
   pair and the lo_balun forward biased at DC. Fix: lo_balun loads of 80 ohm
   (130 ohm before) with a 120 ohm common-mode load, so the quad base level is
   kept and the LO swing falls by 40 %. 90 ohm loads held the quad at 0.28 V
   at slow_cold, but not at the ss, 3.0 V, -40 C crossing with fast passives
   (0.305 V), where the chain gain is highest. With 80 ohm the peak is 0.26 V
   at slow_cold and 0.29 V at that crossing.

2 Gilbert cell and IF balun
---------------------------

2.1 Gain rising 1.2 to 2.1 dB from 1 to 8 GHz
   The drain capacitance of full-width sink cascodes bypasses the degeneration.
   Fix: cascodes at 3/4 of the mirror width.

2.2 IF port at 63 ohm
   The CC output resistance is about 14 ohm, not 1/gm. Fix: 36 ohm series
   resistor and 81 ohm CE degeneration, set by simulation.

2.3 Push-pull unbalanced by the CE input coupling
   2.4 pF against the base bias resistor left a phase error. Fix: 8.4 pF.

2.4 IF CC and CE peak VCE of 1.47 to 1.56 V at slow_cold
   Causes were a 50 mV drop across a 5 kohm base resistor, the CC collector at
   VCC - 0.30 V and LO-sum ripple passing a 1 GHz load pole. Fix: 2.5 kohm base
   resistor, CC collector at VCC - 0.40 V, load pole at 0.7 GHz.

2.5 Common-mode IF coupling through the shared gate lines
   With the ideal bias stand-in the CE emitter swing reached vgc through the
   cascode gate capacitance and added about 0.9 dB of false gain. A local
   2 kohm, 2 pF filter on vgt and vgc in both cells removed it. With the bias
   cell in place the same filters held the tail gates back at start-up (see
   4.1), and the chain gain with and without them differed by 0.1 dB at tt
   and slow_cold, so the filters were removed.

2.6 IF CE base-collector junction 0.41 V forward at a peak (slow_cold)
   The CE collector and base move in opposite directions, so its VCB swung by
   the whole Gilbert differential (0.44 V at RF -18 dBm) over 0.03 V at DC.
   Fix: the CE base takes about 0.3 of the inn swing from a 0.6 pF over 1.2 pF
   divider with 400 ohm in series, and the degeneration is cut in proportion
   to 8.7 ohm with 84 pF. Now 0.25 V at every corner and crossing.

2.7 IF CC VCE of 1.42 to 1.44 V at slow_cold
   The CC collector sat 0.17 V above its base at DC, above the 1.4 V
   guaranteed BVCEO at its peak. Fix: a 91 ohm collector resistor (73 ohm
   before), giving 1.27 V at most.

2.8 IF balun VCE of 1.8 to 2.0 V above compression
   At RF -10 to +5 dBm the limited Gilbert outputs reach VCC and VCC - 1.24 V.
   The CE stage could not take its share of the load current, so the CC
   current fell and its collector rose by 0.32 V. Fix: two antiparallel
   npn13G2 diodes across the if_balun inputs, off at the -18 dBm swing, 34 pF
   holding the CC collector, and the divided CE drive of 2.6. The if_balun
   now peaks at 1.53 V, and the chain at 1.6 V near +7 dBm (the quad).

2.9 Core gain 3.41 dB at fast_hot, under its own 3.5 dB row
   The resized IF balun (2.6) loads the Gilbert output inn with its CE input
   divider, and the smaller LO swing of 1.9 switches the quad less completely
   at 85 C. Each took about 0.23 dB of core gain at fast_hot. Fix: 170 ohm of
   bridged degeneration (190 ohm before), which gives 0.4 to 0.6 dB more chain
   gain for less input compression and isolation margin. With the 80 ohm
   lo_balun loads the core gives 3.72 dB at fast_hot.

2.10 IF CE junction 0.32 V forward at a crossing
   At ss, 3.0 V, -40 C with fast passives the reference current is 21 % high,
   the chain gain reaches 10 dB, and the IF CE stage saw a 0.27 V collector
   swing over 18 mV of VCB at DC. Fix: vbce 40 mV lower (7.1 k drop in the
   bias cell), so that its forward VBC stays under 0.29 V there.

3 Bias
------

3.1 Start-up never released
   The vgt sense device could not pull the start gate down. Fix: a stronger
   sense device on the core node na.

3.2 Tails 16 % high at fast_hot with a zero-TC current
   The corner set pairs fast rppd with 85 C. Fix: a reference current TC of
   about -610 ppm/K.

3.3 Loop phase margin 29 degrees at 37 MHz
   Thirteen PMOS gates put a pole near 30 MHz on the PMOS gate line. Fix:
   shorter units and 0.6 pF of compensation.

3.4 False half-current state for over 30 ns
   With both core HBTs off, the balanced amplifier held the core at about
   50 uA. Fix: r2a 5 % longer than r2b.

3.5 Start device on the second stage collapsed the loop
   It released before the amplifier output had slewed. Fix: the start-up acts
   only by stealing the amplifier load current.

3.6 131 ns start-up into the balun decoupling
   The vbrf and vblo followers can only sink, so the 42 pF of each balun
   charged through the top resistor. Fix: an NMOS pull-up helper, held off at
   DC by a copy of the follower current.

3.7 RF pair base-collector junction 0.115 V forward at DC (slow_cold)
   The vbp follower ran at 120 uA, far below the quad's current density, and
   the lo_balun collectors sat at VCC - 0.79 V with the bias cell's tails.
   Fix: vbp follower at 400 uA with a 0.74 V drop, and a 95 ohm common-mode
   load in the lo_balun. The junction is now 0.03 to 0.05 V reverse at DC.

3.8 Start-up of 44 ns at slow_cold
   The error amplifier slewed its 0.6 pF compensation from a 40 uA tail for
   about 10 ns before the core ran, and then about 16 pF of cascode gates on
   vgc charged through the 338 ohm offset resistor for 20 ns more. Fix: 0.3 pF
   of compensation (phase margin 65 to 75 deg) and 3.75 pF from vcc to vgc, so
   that a fast supply ramp lifts the gate lines before the core has started.
   The 10 ns ramp now settles in 20.7, 23.1 and 22.1 ns at tt, slow_cold and
   fast_hot.

3.9 Slow supply ramps at slow_cold
   A 1 us ramp settled 75 ns after its end at slow_cold (125 ns before 3.8),
   and a 100 ns ramp 44 ns. While VCC is below 3.0 V the reference heads lack
   drain voltage, the amplifier output winds up to 1.2 V, and it took about
   80 ns to come back once the supply was full. An NMOS clamp from vo to
   ground leaked at the operating point and moved the reference by 2 %, and a
   doubled amplifier tail cost 9 ns at the 10 ns ramp. Fix: a diode-connected
   NMOS from vo to the second-stage drain, which conducts only once that
   drain has collapsed. Ramps of 10 ns, 100 ns, 1 us and 10 us now settle in
   31 ns or less at the three corners and five crossings, and the loop keeps
   56.6 deg or more there.

4 Whole chain
-------------

4.1 Start-up of 158 ns at tt and 76 ns at slow_cold
   The vbp and vbce followers slewed the Gilbert and IF coupling capacitors
   with 100 uA, and the local gate filters of 2.5 held vgt 20 mV low until
   80 ns. Fix: 400 uA follower sinks and no local gate filters, giving 32 ns at
   tt and 44 ns at slow_cold.

5 Benches
---------

5.1 Start-up ramp that never started from 0 V
   ngspice starts a transient from a source's DC value where it has one, so a
   supply written with both a DC value and a PWL ramp began at VCC. Fix: the
   supply carries the PWL alone, and the running state is found afterwards.

5.2 .save list that emptied .noise
   A `.save` list suppressed the noise vectors. Fix: save the noise spectra
   by name, or save all.

5.3 Source resistor at the wrong noise temperature
   The `temp` instance parameter of a resistor gave 317 K instead of 290 K.
   Fix: a noiseless source resistor and the 290 K term in the arithmetic.

5.4 Bias loop phase margin of 101 degrees from voltage injection alone
   Near the 30 MHz crossover the error amplifier's output impedance and the
   gate it drives are comparable, so the voltage ratio alone read the margin
   far too high. Fix: the bench combines voltage and current injection, which
   gives 72 to 80 degrees. The block-level design bench, which opened the loop
   with an inductor and loaded the amplifier with a replica gate at a fixed
   drain, read 62.8 degrees at 45.8 MHz because the replica lacks the real
   gate's Miller capacitance. It was removed, and the whole-chain bench is the
   one loop bench.

5.5 Tone fit folded the mixing products onto the IF
   The fit resampled the IF at 8 times the highest tone it was asked for,
   1.6 GS/s for the IF alone, so the RF + LO sum and the RF and LO feedthrough
   folded onto the 200 MHz bin. At tt and RF 5 GHz it read 8.61 dB where the
   raw points give 8.21 dB. Fix: each amplitude is the Fourier integral of the
   waveform taken as piecewise linear between its own time points, with no
   resampling. A test tone of 10 mV beside tones 20 times larger at 4.8, 5.0
   and 9.8 GHz, on an uneven grid, now reads within 0.001 dB. The old fit read
   it 31.9 dB high.

5.6 RF level refused as a condition of the headroom bench
   signoff found that the deck never used prf, because its scan of the deck
   reads an expression only up to the first space, and the source EMF was
   written as {2*sqrt(2*50*1m*pwr(10, prf/10))}. Fix: the headroom deck
   restates the EMF without spaces. Two conditions also need two --at flags,
   because --at frf=1e9,prf=-10 is read as a sweep of frf.

5.7 MOS devices left out of the noise groups
   The noise post took a contribution as a device total only if its own
   name held no underscore, so every sg13_lv_nmos (nsg13_lv_nmos) was read
   as a noise generator and the if_balun's sink devices were left out of
   the IF side. Fix: a name is a generator only where a shorter listed name
   precedes its underscore, and the totals must add up to the output noise
   within 1 %. The NF estimate rose by 0.001 dB at tt.

5.8 Gain read from a random IF waveform
   The tone measurement took the 200 MHz Fourier coefficient of whatever the
   IF held, so a copy of a run with v(if) replaced by finite noise gave a gain
   of -19.3 dB and exit 0. Fix: the IF tone must stand 20 dB above what is left
   once every tone of the bench's 200 MHz grid up to 50 GHz and DC are taken
   out. A real run at RF 5 GHz, tt, leaves it 72 dB clear, and white noise
   leaves it more than 30 dB under.

5.11 Planted LO swap refused instead of caught
   A first purity check fitted only the IF harmonics and the tones next to
   the first four LO harmonics. Under the planted quad LO swap the IF falls
   18 dB below the RF source while the LO tones at 4.8, 14.4 and 24 GHz rise
   30 dB above it, so the IF stood only 4.8 dB clear, the post exited with an
   error, and the fault run counted a crash, which is no catch. Fix: the whole
   200 MHz grid is fitted, the faulty IF stands 41 dB clear and reads
   -18.1 dB, and function_tt fails as it must.

5.9 Model parameter file taken with a key missing
   The model maps wrote whatever the parameter file held onto the model card,
   so a missing parameter silently took the Verilog-A default. Fix: the file
   must hold exactly the parameters that the model declares, each a finite
   number, and the error names the file and the parameter.

5.10 Set-up refused by a stock Python
   On a Python that refuses system-wide installs, the first pip install of
   `make check` stopped, and an editable install into a shared Python bound
   every clone to the last one installed. Fix: `make` creates a virtual
   environment under build/ and puts it first on the PATH of every recipe.

5.12 Operating points of mismatch samples lost
   With the headers, the enable cell and the new bias pull-ups in the chain,
   9 of the 30 isolation samples found no operating point (gmin and source
   stepping failed at an rf_balun HBT). Node guesses for every bias node, in
   bench/running.spice with the rail-referenced ones written against vdd,
   brought it to 4 of 30. Fix: ngspice's rshunt option at 1e12 ohm on every
   node in the configurations' simulator options, which draws a few pA a
   node; all 30 samples converge.

6 Layout
--------

6.1 pSD spacing between the Gilbert HBTs
   A 7.0 um HBT pitch left the pSD regions 0.30 um apart against the 0.31 um
   rule (pSD.b, 12 errors). Fix: a 7.1 um pitch.

6.2 Vias off the grid
   Via centres taken from the PCell geometry (the npn13G2 emitter centre sits
   at -7.5 nm) fell off the 5 nm grid and made 0.189 um cuts (V2.a, V2.b,
   V3.a, V3.b). Fix: every box snapped to 5 nm and every via centre to 10 nm.

6.3 Via1 outside the cascode drain bar
   The Metal2 bar over the gilbert_core cascode drains ended at the outermost
   strip, so its Via1 stuck out (M2.c1). Fix: the bar runs 0.2 um past the
   strips.

6.4 Open bases in the rf_balun
   The base Metal2 riser started 40 nm short of its via stack's pad, which
   DRC flagged as M2.b and LVS saw as a separate net on each base. Fix: the
   riser starts inside the pad.

6.5 Quad LO fault no longer caught
   Once every row simulated the extracted gilbert_core, the quad fault's
   patch to the schematic changed nothing that was simulated. Fix: the same
   slip is planted in the layout script's net table, and the upper quad bases
   run on two tracks, because on one shared track the swapped pair shorted
   lop to lon instead of swapping them. It is caught by function_tt at
   -18.5 dB.

6.6 0.35 dB of chain gain lost in the drawn core
   The extracted core loads the RF pair inputs with about 31 fF of MIM bottom
   plate on each of bp and bn and 11 fF on rfp and rfn, which the cap_cmim
   model leaves out. The RF differential at the core input falls from 55.0 to
   52.6 mV at tt. It is accepted, because every row keeps its margin.

6.7 rf_balun tail and loads over the via current rule
   The 6 mA tail reached its cascode drains through 3 Via1 cuts and a 1.0 um
   Metal2 strap, and each load through 2 cuts, 3 to 5 times the technology
   LEF's rating. Fix: every strap and cut array sized for a 7.2 mA design tail
   at half the rule, with a column of Via1 cuts under a Metal2 strip along each
   MOS source and drain, and three rows of cuts at each resistor terminal.

6.8 0.16 dB of gain at 8 GHz lost to wide collector buses
   Uniform 2 um collector buses in the rf_balun added output capacitance, and
   the chain gain at RF 8 GHz, fast_hot, fell from 6.12 to 5.96 dB. Fix: each
   bus segment only as wide as the current beyond it needs (0.55 to 1.9 um).

6.9 Via2 arrays merged at the rf_balun loads
   The outn load's Via2 array landed on the cut array of the collector below
   it. Fix: that collector joins the load's Metal2 strap directly.

6.10 Tap row drawn right to left
   A ptap1 row asked for with its ends in the wrong order came out with a
   negative length and failed pSD.a and pSD.k. Fix: the script passes its ends
   in order, and the shared tap step refuses a row that runs backwards.

6.11 Via3 and Via4 arrays over 3 x 3 too tight
   The 5 x 5 vcc via stack of the gilbert_core failed V3.b1 and V4.b1, which
   ask for a wider spacing in large arrays. Fix: an 8 x 3 array.

6.12 LO lines of the core unbalanced by 18 %
   The Metal3 tracks ran cp, cn, lop, lon, so lop carried 2.40 fF to cn and
   lon 1.05 fF, and the isolation without mismatch was 66.7 dB. Fix: the lower
   quad row is flipped so that both rows face one LO band of vss, LO, vss, LO,
   vss, lop and lon cross at the centre, the output pairs cross the same way,
   and the cn track runs 3 um past its outer collectors to match cp. The
   isolation without mismatch is 74.97 dB. Moving the jog layer, the crossing
   direction and the middle shield each changed it by 0.4 dB or less, and what
   holds it 1 dB under the 76 dB of averaged couplings was not found.

6.13 Planted core faults that shorted or floated a net
   Against the reworked core, the swapped-LO patch put both base stubs of a
   quad column at one x and shorted lop to lon, and the miswired device left a
   collector on a track too short to reach it. Fix: the flipped row takes its
   bases at the outer strip ends, and every output track reaches the outer
   columns.

6.14 rf_balun cascode and mirror beyond the substrate-tie reach
   The tie rows lay above the HBTs and below the mirror, so the lower 8.6 um
   of the cascode's N+ Activ (up to 25.9 um away) and the upper 1.3 um of the
   mirror's (up to 21.3 um) lay more than 20 um from a tie, against the kit's
   latch-up rule LU.b read for each part of the Activ. The kit's deck, which
   signoff runs, passes an N+ Activ shape that touches the grown ties at all,
   so it did not flag them. Fix: a ptap1 row in the 2 um between the cascode
   and the mirror, wired to the vss risers; every part now lies within
   12.62 um of a tie. The shared drawing step measures each part's distance,
   and each layout script fails on a part farther than 20 um.

7 Model
-------

7.1 Quad steering far softer than a bipolar pair
   A steering of tanh(v / 2V_T) with 52 mV put the model's conversion gain
   0.4 dB above the transistors at tt. The held gain against quad drive
   (12 hold currents) is nearly linear to 80 mV and full only near 200 mV,
   which fits tanh(z + c z^3) with v_switch = 129 mV and c = 0.54. Fix: the
   steering is fitted from that sweep, and the model then reads 0.09 dB
   from the transistors at tt.

7.2 LO path fit off by 0.6 dB
   One pole could not follow the LO path, whose gain falls below 0.8 GHz
   through the lo_match DC block. Fix: a high-pass beside the pole, which
   leaves 0.02 dB.

7.3 IM3 slopes of 2.4 to 4.2 on the model
   The two-tone runs of the model at the default tolerances put the
   third-order products, 60 dB under the fundamentals, on the numerical
   floor. Fix: reltol = 1e-6 and tight voltage and current tolerances in the
   model's decks, which give slopes of 3.0 to 3.1 at tt and fast_hot.

7.4 No third-order region at slow_cold
   The fit gives rf_cubic = 0.37 at slow_cold, just above the 1/3 at which
   the third-order term of tanh(u + c u^3) vanishes, so the IM3 slope is
   about 2.2 at -36 and -30 dBm a tone and 3.8 at -30 and -24 dBm. It is
   left as it is, because it follows the two compression points of the held
   RF path (0.13 dB and 4.96 dB), and the map marks those intercepts.

7.5 Planted model slips that could not serve
   A Gilbert load drawn at a tenth of its length (0.45 um) is below the rppd
   PCell's 0.5 um minimum, so the layout script would not draw the slip as
   typed. A lo_balun load ten times too wide takes the quad drive down to
   about 30 mV, so the quad could no longer be held for the .ac runs and
   the fit would have measured the hold instead of the slip. Fix: the
   if_balun series resistor at ten times its length, which leaves the blocks
   before it untouched.

8 Power-down
------------

8.1 Pull-up helpers outside the MOS card while running
   The sg13_lv NMOS helpers on vbrf and vblo had their bulk at vss, so they
   carried 2.59 V source to bulk and 3.6 V drain to bulk at fast_hot. Fix: two
   npn13G2 followers each. With a 60 kohm base feed their current gain limited
   them and start-up took 68 ns at slow_cold, so the feed is 5 kohm, and the
   drain resistor of ns2 became 36 kohm to keep ns2 under 1.3 V.

8.2 Reference heads leaking in power-down
   A 500 kohm and then a 100 kohm pull-up on vp could not hold the heads off
   against about 2 uA of leakage through amp_no at 3.4 V, and standby drew
   117 uA at fast_hot. Fix: a PMOS pull-up on vp, gated from pdh.

8.3 runh behind a fast supply ramp
   runh lagged a 10 ns supply ramp, so the bias started as if en were low.
   Fix: a 50 kohm pull-up. A 33 kohm pull-down then drove runh 1.48 V below
   VCC, past its clamp, so the line is a 50 kohm and 100 kohm divider.

8.4 vbp and vbce held too slowly
   Dividers on vbp and vbce themselves settled in microseconds, and the IF CE
   stage reached a VCE of 1.83 V meanwhile. Fix: the holds act on the follower
   bases, so the followers charge their own decoupling.

8.5 Pull-up switch deadlocked at slow_cold
   With the vbrf pull-up switch gated by the helper base, the helper could not
   lift vbrf past VCC - 0.8 V and the switch never closed. Fix: the switch is
   gated by the replica node.

8.6 Base-level drop switches too narrow
   A 10 um switch in the vbp and vbce drops took 87 mV, which raised the RF
   pair VCE to 1.40 V and the slow_cold gain by 1.8 dB. Fix: 60 um switches.

8.7 Doubled vbrf follower
   A follower of twice the width woke vbrf about 10 ns sooner but put 1.34 V on
   Xlo_pc, so it was not kept.

8.8 Cascode drains over 1.3 V to bulk while running (mos_headroom, three attempts)
   At 3.6 V and 85 C the rf_balun tail cascode drain peaked at 1.439 V, which
   is its drain-bulk voltage because its bulk is at vss. Attempt 1 lengthened
   the rf_balun tail drop from 100 to 130 ohm (schematic and layout): the
   drain fell to 1.251 V at fast_hot and its VDS at slow_cold to 0.17 V, with
   the tail current 0.4 to 0.6 % lower, and the lo_balun cascode became the
   limit at 1.401 V. Attempt 2 lengthened the lo_balun tail drop from 175 to
   210 ohm: its drain fell to 1.250 V, and the row read 1.374 V, still missed.
   The limit is now the gilbert_core sink cascodes, whose drains are the RF
   pair emitters at VCC - 0.70 V - 2 VBE (1.29 V at fast_hot) with the RF
   swing on top, and six replica and follower sinks of the bias cell at 1.30
   to 1.36 V. A series drop in the core sinks would take the same 0.1 V at
   slow_cold, where the cascode has only 0.19 V of VDS, so the remaining cure
   is a vbp that falls further below VCC as the supply rises, and longer
   drops above the bias cell's sinks. Attempt 3 did both: the vbp drop became
   a quarter of VCC (8.29 kohm over 24.65 kohm, switched off in power-down),
   0.75 V at 3.0 V as before and 0.90 V at 3.6 V, and longer drops were put
   above the replica sinks (Xrf_rs and Xlo_rs, 5.84 kohm) and the vbce sinks
   (Xce_rs 17.1 kohm, Xce_re 2.2 kohm). The row reads 1.012 / 1.046 / 1.275 V
   and is met. The RF pair VCB at slow_cold is unchanged, and the next worst
   device is the if_balun sink cascode at 1.275 V.

8.9 Wake-up of 51 to 74 ns (wake_up, three attempts)
   In power-down the npn13G2 helpers hold vbrf and vblo a VBE below VCC, 60
   to 135 mV above their running level, and on wake-up the PMOS followers
   pull the 42 pF balun decoupling down with a time constant near 20 ns.
   Attempt 1 fed the helper bases through a PMOS switch and held them one
   diode lower: the standby level fell 230 to 510 mV below running, and
   wake-up took 54 / 95 / 60 ns (tt / slow_cold / fast_hot). Attempt 2 set a
   drop of about 4 % of VCC with a 40 kohm feed: the offset followed VCC while
   the helper VBE does not, and wake-up took 42 / 85 / 65 ns. Neither was
   kept. Attempt 3 doubled the vbrf and vblo followers to 600 uA at the same
   current density (rtop 1.24 kohm), which halves the settling time constant,
   and was kept: 57.3 / 62.0 / 53.7 ns, with the supply current 0.6 mA
   higher. The overshoot when rtop switches on before the follower sinks now
   sets the time, so the row stays open.

8.10 en level shifter drain at VCC in power-down (standby_headroom_hv, three attempts)
   The sg13_hv NMOS that pulls runh down while running has its drain pulled
   to VCC through 150 kohm when en is low, against 3.0 V VDS and 1.6 V
   drain-bulk on its card. Attempt 1 held that drain with 50 kohm to vss: the
   hv figures fell to 1.22 / 1.18 / 1.31 V, but runh sagged 0.8 V, the PMOS
   switches conducted and standby drew 130 / 102 / 241 uA. Attempt 2 made a
   cross-coupled shifter with 1 Mohm branches, 500 kohm holds and kick
   capacitors: 1.19 / 1.08 / 1.31 V, but it powered up running with en low
   (112 / 87 / 223 uA). Attempt 3 weakened its pdh pull-up: standby met (36 /
   28 / 84 uA) with 1.32 / 1.35 / 1.17 V, but with en high the latch stayed
   in power-down and the chain did not start. All three were reverted. A
   resistor-held drain passes at least 1/1.5 of the running current through
   runh's pull-up, so the shifter needs a topology with real pull-down
   strength.

8.11 MOS terminal pairs over 1.3 V in power-down (standby_headroom_mos)
   With the tails off, an HBT's VCE plus its tail cascode's drain voltage
   equals VCC, because the loads carry no current: the rf_balun cascode drain
   sits at 2.06 / 1.60 / 2.44 V. VCE <= 1.6 V and a drain-bulk of 1.3 V sum to
   2.9 V, under the 3.0 to 3.6 V supply, so no hold inside this topology meets
   both. Inside the bias cell, each stack off at zero current puts VCC across
   one device (xig_p VDS 3.30 / 3.02 / 3.59 V), and a hold to a diode or rail
   through its few kohm would take 50 to 400 uA a stack against about 19 uA of
   standby budget left. No design attempt was simulated.

8.12 Keep-alive power-down replaced
   The holds of 8.1 to 8.11 could not keep every sg13_lv device and HBT
   inside its limits with no current in the stacks, and the enable lines had
   a half-on band with no hysteresis. Fix: power-down by switched supply
   rails (section 9). The bias cell lost its en input, level shifters and
   holds, and the planted slip that left its amplifier tail on vcc went with
   them.

9 Power-down by switched rails
------------------------------

9.1 Operating point lost behind a delayed header driver
   A first enable cell fed the chain header gates through a three-inverter
   delay chain, and the whole chain's operating point failed at tt (gmin and
   source stepping), while a gate driven straight from the threshold output
   converged. Fix: node guesses for every inner node of the enable cell and
   every rail in bench/running.spice, which each running bench includes.

9.2 Inrush of 410 to 430 mA
   Plain inverters on the header gates turned every rail on in under 1 ns.
   Fix: resistor-limited pull-downs on the gates, so the bias rail rises in
   3 to 5 ns, and later a current-limited stack on the chain gate (9.8).

9.3 IF CC stage at 3.2 V VCE on a wake
   On a rail of its own, the if_balun rose ahead of the core rail, so its CC
   collectors stood at the rail over an emitter held near 0 V by the
   Gilbert outputs and the 42 pF DC block. Fix: the if_balun shares the
   core's header (4.9 mm), so both stages rise together. The wake-up VCE
   fell to 1.42 to 1.55 V.

9.4 Bias stacks at zero current on a cold start
   With its rail switched, the bias cell started like a supply ramp, and its
   reference heads, helper sinks and vbce follower took 3.2 to 3.6 V and
   2.4 V VCE while the rail rose ahead of the reference. Fix: the start
   divider got capacitors so the start gate tracks the rail from the first
   ns, vp is pulled low by the start branch so every head carries current
   as the rail rises, a 74 fF kick places vo near its operating point, the
   vbp and vbce drop switches were removed, and the vbp follower was made
   stiffer. Attempts that failed: the start caps and vp pull-down alone
   (62.1 ns at tt, the start re-triggered while vo slewed), a doubled vbrf
   follower behind a 450 ohm collector resistor (vbrf 69 ns, overshoot to
   2.595 V), and 2 pF from the replica gate to the rail (vbrf 86.9 ns).

9.5 npn13G2 clamp stalled on a falling en
   The two-diode npn13G2 clamp on eng carried almost no current near the
   falling threshold and the transient stopped with 'timestep too small' at
   fast_hot. Fix: two diode-connected sg13_hv PMOS of 40 um, which hold the
   input gate at 2.36 V with en at 3.6 V (hv_headroom, at most 3.0 V).

9.6 Enable cell timing
   Each of these was met while the enable cell was sized. Without
   capacitors from its inner nodes to vcc, a 10 ns supply ramp with en low
   lifted run and turned the bias header on; 30 fF on the sensed nodes nb
   and nc and caps on x, y, run and dis fixed it. A 50 fF x node and a
   145 kohm deglitch gave a 50 ns shortest low pulse, and 20 fF with 15 kohm
   give 25 to 40 ns. A weak dis sense let disb rise 12.7 ns after dis; a
   2/6 um sense fixed it. A 12 um NMOS in the y inverter and a 4 kohm input
   resistor brought nothing and were reverted.

9.7 sg13_hv devices past 3.6 V (standby_headroom_hv, sleep_headroom_hv, wake_headroom_hv, hv_headroom_all, five attempts)
   At 3.6 V many enable-cell devices hold the whole supply across one pair,
   so any kick past a rail breaks the limit. Attempt 1 moved the sensed
   devices to the vcc end of the dis and hdrb pull-ups: the kicks of nc and
   nb (3.97 and 4.31 V) went, and the wake-up figure fell to 3.76 V at
   fast_hot. Attempt 2 ran the logic between diode-connected inner rails
   with single-switch drivers and an input cascode: the wake-up read 3.61 V,
   but y's crowbar current pulled the inner rails by 0.2 to 0.6 V, the
   deglitch grew to 50 ns and the sleep and headroom operating points
   failed. Attempt 3 moved the gate resistors to the vss end of the
   pull-down stacks: cn1 floated to -0.44 V and the sleep figure rose to
   4.04 V. Attempt 4 let the chain header gate rest on a diode-connected foot
   a threshold above vss: the standby figure came to 3.600 V, but the
   headers stayed partly on at slow_cold and the 10 ns ramp start-up took
   72 ns against the locked 50 ns, so it was reverted. Attempt 5 reordered
   the chain gate stack so its inner node rests high, added 50 to 100 fF on
   the inner stack nodes and the sensed nodes, a 55 fF cancelling capacitor
   from bn2 to dis and weak keepers that hold the header gates a few mV
   above vss: 3.600 V in standby, 3.638 V after en falls, 3.718 V on a wake
   and 3.60005 V running, with the start-up row and the thresholds held, but
   the chain's running operating point then failed at tt or at slow_cold in
   every variant, so it was not kept. Bleeders across the inner stack nodes
   (10 kohm, or 1 to 2 um MOS) and a keeper on bn2 made the kicks worse
   (3.65 to 3.93 V). Attempt 1 and the clamp of 9.5 are kept. The best figures are 3.603 V in standby (VDS of
   xcn1 during the supply ramp), 3.835 V after en falls (xcn1), 3.767 V on a
   wake (xdp3) and 3.6002 V while running (the LO ripple on the header gates
   at rest on vss), all at fast_hot. After en falls the inner node dp2 of the
   dis pull-up stack is also kicked past a rail at tt and slow_cold (3.82 and
   3.81 V); the other figures at those corners are inside 3.6 V. The limit is reached statically, so the remaining kicks
   need the enable logic's inner nodes held off both rails, which costs the
   locked start-up row as built.

9.8 Start-up of 60 to 70 ns behind the sequenced chain headers
   With the chain headers following the sensed bias header through a 3 kohm
   gate resistor and a 5 ns delay, the locked start-up row read 64 ns at
   fast_hot and 70 ns at slow_cold. The 57 ns time constant of the gate left
   the headers partly on, so the core rail charged the if_balun's 160 pF
   slowly. Attempt 1 set the added delay to 0 (60 and 66 ns). Attempt 2
   halved the gate resistor (55 and 62 ns). Fix: the gate is pulled by an
   8 um stack whose saturation current of about 5 mA slews it linearly, with
   no added delay: 38.7 and 48.2 ns, and 39.9 ns at tt. With the bias cell of
   9.10 it reads 41.8 / 39.5 / 41.2 ns at tt / slow_cold / fast_hot.

9.9 Wake-up VCE of 1.73 V at slow_cold
   With the chain rails following the bias header closely (9.8), the rf_balun
   pair rose to 1.73 V VCE at slow_cold while vbrf was still below its level,
   since the chain rail was already up over an emitter that follows vbrf.
   The chain headers behind the 3 kohm gate resistor and a 5 ns delay held
   every HBT under 1.55 V but broke the locked start-up row (9.8), and 18
   kohm bleeders under the helper-base sinks (9.10) weakened the helpers, so
   the VCE rose to 1.81 / 1.98 / 1.64 V. Fix: the vbrf and vblo pull-up of
   9.10, which brings vbrf up with the bias rail: 1.38 / 1.55 / 1.33 V.

9.10 Sinks at zero current through a wake (wake_headroom_mos, four attempts)
   The helper-base sinks xrf_ns2 and xlo_ns2 carried nothing until their
   follower conducted, so their drains sat near the rail (2.92 to 3.37 V
   VDS), and the vbce sink xce_ns took 2.0 to 2.8 V drain-bulk while igt
   lagged the rail. Attempt 1, 18 kohm bleeders under ns2: ns2 inside
   1.3 V, but xce_ns at 2.0 to 2.4 V and the wake VCE worse (9.9). Attempt
   2, a 1 pF hold-back on vp, a 0.15 pF kick on igc, rtop straight from the
   rail, a divider-fed follower cascode and a VBE-multiplied vbp drop: every
   bias device inside its limits on a wake, but the sleep bench then read
   1.70 to 2.18 V on the reference heads and the 100 ns ramp start-up 56 ns
   at slow_cold. Attempt 3, a 2 pF vp hold-back, overshot the loop at
   fast_hot (1.43 V on amp_no). Attempt 4 was kept: ns2 and its feed are
   gone, and the four helpers take their base current through a PMOS, with a
   40 um PMOS from the rail for the last VBE, both on one gate line that
   rests two diodes below the rail from the first ns and is turned off by a
   pair that compares vbrf with the replica level; a 74 fF kick on igc and
   0.5 pF and 0.15 pF holds on the replica sink tops make the sinks conduct
   early. Every bias device stays inside 1.3 V (1.26 V at worst). On the way,
   a 100 um pull-up with no helpers let vbrf overshoot to VCC - 0.1 V through
   positive feedback on the replica gate (154.7 ns wake at tt), a 40 um
   pull-up alone left the rf_balun at 2.7 to 2.9 V VCE, a 40 um single-finger
   sg13_lv_pmos carried a quarter of the current of four 10 um fingers, and
   igc kicks of 0.12 to 0.2 pF put the replica sinks at 1.31 to 1.33 V after
   en falls. The row stays open at 1.358 / 1.263 / 1.549 V on the
   gilbert_core's sink cascode drains, which are the RF pair emitters: the
   rf_balun outputs rise with their rail and kick the RF pair bases through
   the core's 4 pF couplings, which settle through 2 kohm. A vbp lowered
   far enough at fast_hot would take the RF pair past 1.6 V VCE while
   running (a calculation, not simulated).

9.11 Wake-up of 55 to 65 ns (wake_up, four attempts)
   vbrf and vblo settle last. With the first enable cell, all headers at
   once, the wake-up read 52.4 ns at tt. Attempt 1 (9.4) read 51.0 / 60.9 /
   45.3 ns at tt / slow_cold / fast_hot with the first enable cell. Attempt
   2, the sensed sequence, read 69.9 / 79.5 / 71.6 ns. Attempt 3 (9.10,
   attempt 2) read 85.7 / 99.9 / 73.4 ns. With the current-limited chain gate
   the design read 57.7 / 64.6 / 51.3 ns, and attempt 4 (9.10, attempt 4)
   reads 58.2 / 58.2 / 55.1 ns: vbrf now follows the replica level rfp, which
   comes within 10 mV only as the reference current settles, 50 to 55 ns
   after the edge. A faster settling of the reference loop from a cold rail
   is what remains.

9.12 Start-up running state without an operating point
   The start-up bench took its running current from an operating point at
   full supply, which failed at tt with the enable latch in the chain, and
   with the latch's node guesses the transient's own start at 0 V failed
   instead. Fix: the running current is the end of the ramp run, which the
   post requires to hold within 0.2 % over its last 50 ns and above 5 mA.

9.13 IF CC stage above ICMAX on a wake
   With the chain rails rising in 3 to 6 ns (9.8), the if_balun's 34 pF of
   collector decoupling and its 42 pF DC block charge through the four CC
   devices, which carry up to 31 mA together (7.7 mA each, against an ICMAX
   of 3.5 mA) for about 2 ns at fast_hot. A rail that rises in 8.4 ns or
   more keeps them inside ICMAX, but the slower chain gate broke the locked
   start-up row (9.8). Open, in signoff/pending.

9.14 Quad HBT past 1.6 V on a supply ramp (startup_headroom, seven attempts)
   On supply ramps of 100, 120 and 150 ns at fast_hot the quad device
   xcore.x85 reached 1.61 / 1.62 / 1.59 V VCE, and 1.70 V at tt and 1.79 V at
   slow_cold on a 100 ns ramp. The chain headers turn on at a supply of about
   1.9 V, where each header is weak against its rail's load, and the core
   header brought vcc_core to 1.72 V while vcc_lo, with a header less than
   half as wide and the LO balun's 17 pF load-midpoint cap, was at 1.0 V. The
   Gilbert loads then lifted the quad collectors 0.7 V ahead of the LO balun
   outputs that hold the quad bases, over an emitter node near 0 V, with the
   tails not yet settled (vgt 0.35 V against 0.41 V). Attempt 1, the chain
   headers behind a replica of the tail sink on vgt with an hv cascode at 0.4
   VCC and a 50 kohm load, held the fast_hot ramps at 1.22 to 1.26 V but put
   the 10 ns start-up at 47.3 / 52.2 / 45.8 ns and took the IF CC stage to
   1.67 V on a 10 ns ramp. Attempt 2, a 10 pF Miller cap from hdrc to
   vcc_core, read 1.50 to 1.55 V and a start-up of 63 / 68 / 59 ns. Attempt 3,
   a 3 um stack with a 16 um final pull-down, read 55.7 / 59.1 / 54.6 ns and
   1.61 V. Attempt 4, a soft-start driver with a clamp replica and a slope
   sink, read 1.22 to 1.24 V, but the 10 us ramp at slow_cold no longer
   converged and the standby hv junction reached 3.601 V at fast_hot. Attempt
   5, with the bias cell of 9.15, sensed the tail replica against a weak PMOS
   load, which tripped at vgt 0.29 V on a slow ramp: 1.62 V at 150 ns, and
   56.4 ns at ss, 3.0 V, 85 C. Attempt 6 pulled the chain gate down through a
   replica of the tail sink, so that the pull-down follows the tail current;
   on a slow ramp the gate then rests near 1.3 V while VCC rises past it, the
   header turns on anyway (1.68 V at 150 ns) and the start-up took 66 / 63 /
   72 ns. Attempt 7 fed the core header's gate from hdrc through 0.5 to 1
   kohm: 1.26 to 1.35 V at fast_hot, but with hdrc lighter the RF rail rose
   ahead of vbrf and an rf_balun pair HBT read 1.62 V on a wake at slow_cold;
   a 5 or 6 um stack to slow the rails put the start-up at ss, 3.0 V, 85 C at
   62.1 and 56.2 ns. Fix: rail order. The LO header takes hdrc, the RF header
   its gate through 500 ohm and the core header through 700 ohm, with a PMOS
   on each to turn it off with the others, and the stack is 10 um wide. The LO
   rail rises first, the RF rail behind it and the core rail last: 1.31 / 1.33
   / 1.32 V at fast_hot, 1.47 V at tt and 1.61 V at slow_cold on a 100 ns ramp
   (an rf_balun pair HBT), wake-up VCE 1.46 / 1.56 / 1.30 V. At 3.6 V and -40
   C the RF and LO balun pair HBTs still pass 1.6 V on ramps of 30 to 100 ns
   (make cold-ramps). The if_balun CC devices of 9.13 read 8.0 mA on the
   fast_hot wake, over 3.5 mA for about 10 ns, read through a 0 V source in
   series with one CC collector (7.6 mA and 11.5 ns before, read the same
   way).

9.15 Start-up of 54.7 ns at ss, 3.0 V, 85 C (bias_startup_slow_hot)
   After a 10 ns ramp at ss, 3.0 V, 85 C the supply current overshot to about
   62 mA and crept down, 3.1 % above its running value 50 ns after the ramp:
   vbrf and vblo overshot by 74 mV, and vbp and vbce were still 8 mV high and
   5 mV low. Attempt 1, a compensation cap of 0.2 pF, read 56.7 ns and 3
   degrees less phase margin. Attempt 2, no vo kick, read 60 ns. Attempt 3, a
   doubled amplifier tail, read 53.3 ns. A doubled internal unit took the
   fast_hot ramp VCE to 1.62 V, smaller replica-sink holds alone put the
   follower cascode drains at 1.46 and 1.56 V, and a 1 kohm vbp collector put
   the follower's base-collector junction 85 mV forward. Fix, in the bias
   cell: a vo kick of 39 fF in place of 74 fF; the replica, follower and
   cascode PMOS of vbrf and vblo at 0.25 um; the sink-top holds at 0.25 pF and
   74 fF; rs of 6.1 k; the diode under the follower 12 um wide; the pull-up
   comparator against ceb, which carries no large gate, in place of rfp; and a
   0.9 k vbp collector. With the rail order of 9.14 the start-up reads 44.8 ns
   there, 38.6 / 34.7 / 38.7 ns at tt / slow_cold / fast_hot, and the wake-up
   46.5 / 55.8 / 46.9 ns.

9.16 IF CC stage past 1.6 V on a wake after a short sleep
   With the core rail last (9.14), a wake 300 ns after en fell took the
   if_balun's CC device xq1a to 1.59 / 1.81 / 1.97 V VCE at fast_hot / tt /
   slow_cold, against 1.47 / 1.53 / 1.80 V before (the quad at tt and
   slow_cold). The IF node, held at 1.1 V through the short sleep by the 42 pF
   DC block, was pulled down by the CE sink as the bias woke, before the core
   rail had lifted the CC base. Fix: a 4 um sg13_hv_nmos on dis empties the
   node in standby: 1.29 / 1.52 / 1.75 V. The CC collector still rises with
   the core rail ahead of the emitter, which charges the DC block, so the wake
   after a 300 ns sleep stays over 1.6 V at slow_cold (make short-sleep); the
   wake-up rows start from settled standby.
