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
