..
   ==============================================================================
   design_review.rst   review findings of the plan and what covers them
   ==============================================================================

Design review
=============

1 Result
--------

The plan was worked through by hand before design started, and its failing
cases were fixed in the plan. A second reading added the start-up case S1.
The landed chain was then measured again with independent scripts and the
plan for the drawn core and the model was reviewed a second time (R14 to
R24). Cases S2 and S3 were found while that work was done. A third review
measured the signed-off mixer again for power-down, hand-over of the drawn
cells and set-up, and read the plan for them (R25 to R34). A fourth review
measured the keep-alive power-down again and read the plan for power-down by
switched supply rails (R35 to R47; R40 to R42, on the drawn cells' tables and
the measurements' own conditions, are not taken up here yet). Rows R25, R27
and R28 are closed by the switched rails, and the rows still open stand in
signoff/pending. R49 comes from reading the drawn cells against the kit's
latch-up rule LU.b for each part of N+ Activ, not only for each shape.
The table below gives each case, its severity, the fix and the bench, test or
run that covers it. Figures of R1 to R24 come from the schematic runs listed
in the README at the time, and those of R25 to R34 from the clean-clone CI
run of commit 5f03601, and those of R35 to R47 from the runs named in the
README's power-down section.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Gilbert pair at 4 mA with 25 ohm degeneration compresses 1 dB near
       -17 dBm, and the IF swing at -18 dBm sits at the switching ceiling.
     - serious
     - About 100 ohm of degeneration a side, 0.6 V load drop, gain moved to
       the rf_balun.
     - compression bench (input_p1db, -11.3 dBm at tt); headroom bench prints
       the swing of each stage at -18 dBm.
   * - R2
     - A 100 ohm termination leaves an S11 floor of -9.5 dB and fails at the
       slow corner with a small DC block.
     - serious
     - 80 ohm termination, 25 pF DC block, 42 pF vb decoupling.
     - s11 bench at every corner (rf_s11).
   * - R3
     - An undegenerated IF CE stage compresses 1.3 to 3 dB at -18 dBm.
     - serious
     - Balanced push-pull with AC-only CE degeneration, four CE devices.
     - compression bench; conversion bench at every corner.
   * - R4
     - The IF CE stage swings VCE and VCB by twice the IF node swing, up to
       1.9 V peak.
     - serious
     - IF node swing near 0.2 V at -18 dBm, vbce from a follower.
     - headroom bench at RF 1 and 8 GHz, every corner (vce_breakdown). The
       IF CE stage's forward VBC at a peak, 0.41 V at slow_cold in the first
       chain, is closed by R16.
   * - R5
     - vbp at VCC - 1.30 V forward-biases the RF pair base-collector junction
       at DC.
     - moderate
     - vbp from a follower below a 0.74 V drop, at the quad's current density.
     - headroom bench prints the smallest VCB at DC (0.03 to 0.05 V reverse
       on the RF pair, see failure 3.7).
   * - R6
     - A VBE/R bias current scales every VCC-referenced drop with VBE, so the
       slow_cold stack does not close.
     - serious
     - rppd-referenced current whose drops track the rppd, levels checked at
       both extremes.
     - conversion and headroom benches at slow_cold and fast_hot;
       `make crossings` (doc/records/crossings.md).
   * - R7
     - VCC-referenced base levels make the lo_balun VCE grow at -40 C.
     - moderate
     - lo_balun DC VCE near 0.9 V.
     - headroom bench at RF 1 GHz (LO 0.8 GHz) at slow_cold.
   * - R8
     - Two instances a side with 38 ohm of degeneration give 29.4 dB LO-to-IF
       isolation at the worst of 30 samples.
     - serious
     - Four instances a side in the RF pair, bridged degeneration (190 ohm,
       170 ohm since failure 2.9).
     - isolation bench, 30 fixed-seed samples (lo_if_isolation).
   * - R9
     - An rf_balun with 167 ohm loads has a noise factor share of 7 to 12.
     - moderate
     - Eight instances a side, 10 ohm degeneration, 13 dB balun gain.
     - noise bench at every corner (noise_figure, noise_figure_stretch).
   * - R10
     - The LO pad is DC-blocked, so no DC at the pad can hold the quad
       switched for .noise.
     - serious
     - The noise bench drives a DC current into the lo_balun input node and
       returns it from vblo.
     - noise bench prints the held-state RF-to-IF .ac gain beside the
       estimate; tests/test_noise.py checks the arithmetic.
   * - R11
     - The bias loop .ac may rest on the zero-current state.
     - moderate
     - .nodeset from a settled transient, reference current printed.
     - bias_loop bench at every corner; it fails below 10 uA of reference
       current or 5 mA of supply current.
   * - R12
     - A CI run of about 170 transients with a long serial compression tail.
     - moderate
     - Compression in 8 transients, faults aimed at one-corner rows.
     - CI wall time in the README.
   * - R13
     - The push-pull passes common mode at twice its differential gain, so
       LO common mode reaches the IF port.
     - moderate
     - Balanced LO drive, load capacitors on both Gilbert outputs.
     - isolation bench; bench/design/core_ifb.sp prints the if_balun
       common-mode gain at 5 GHz (-7.2 dB at tt against -10.3 dB
       differential).
   * - S1
     - A bias that never starts passes the start-up row, because its leakage
       is its own final value and settles at once.
     - serious
     - The running current is taken from an operating point at the same
       corner, and the ramp must reach it and stay within 2 %.
     - startup bench; tests/test_transient.py (a dead bias and a late start
       both fail).
   * - R14
     - The tone fit resampled the IF at 1.6 GS/s, so the RF + LO sum and the
       feedthrough folded onto 200 MHz: 8.61 dB printed against 8.21 dB on
       the raw points at tt, RF 5 GHz.
     - serious
     - Fourier integral of the piecewise-linear waveform on its own time
       points, with no resampling (failure 5.5).
     - tests/test_spectrum.py (a 10 mV IF tone beside 4.8, 5.0 and 9.8 GHz
       tones 20 times larger, on an uneven grid, within 0.05 dB; the old fit
       read it 31.9 dB high); conversion bench at every corner.
   * - R15
     - The matching inductors had Q = 100 at 5 GHz, not 10.
     - serious
     - Series resistance computed from the inductance in both matches
       (failure 1.7).
     - s11, noise and conversion benches at every corner.
   * - R16
     - IF CE peak forward VBC 0.41 V at slow_cold, and the rf_balun's
       reference-side HBT forward biased at DC.
     - moderate
     - Divided CE drive and input clamp in the if_balun, 48 ohm rf_balun
       common-mode load, and later 80 ohm lo_balun loads and a lower vbce for
       the quad and the crossings (failures 1.8, 1.9, 2.6, 2.10).
     - headroom bench (vbc_peak_v, vcb_dc_min_v) at every corner;
       `make crossings`. Diode-connected HBTs are left out of both figures,
       because their VCB is 0 by construction.
   * - R17
     - Start-up of 44 ns at slow_cold, with no mismatch run.
     - moderate
     - 0.3 pF compensation and a vgc supply kick (failure 3.8).
     - startup bench at every corner (bias_startup); `make
       startup-mismatch`, 30 fixed-seed samples at tt and slow_cold
       (doc/records/startup-mismatch.md).
   * - R18
     - `make demo` stopped at the first import on a fresh machine.
     - moderate
     - `make check` and `make demo` install the pinned packages of
       pyproject.toml first.
     - the clean-clone CI run with an empty HOME named in the README.
   * - R19
     - Blocks characterised unloaded read about 1.1 dB high against the
       chain.
     - serious
     - Each block characterised between its real neighbours with the bias
       cell at its corner.
     - model bench (``[[bench]] model``) at every corner in CI, row
       model_agreement: 0.09, 0.05 and 0.19 dB at tt, slow_cold and
       fast_hot in the clean-clone CI run of commit 86327ff; ``make
       block-product`` at RF 1 and 8 GHz, tt: 0.15 and 0.34 dB
       (doc/records/block-product.md).
   * - R20
     - A circuit fault aimed at model_agreement escapes, because the model
       refits from the faulty block.
     - serious
     - The model fault is caught by a row on a figure that the model prints.
     - [[fault]] entry tests/faults/if_series_long.patch (the if_balun
       series resistor at ten times its length), which must fail the row
       model_gain (the model's own conversion gain at RF 5 GHz, at least
       3 dB). In the clean-clone CI run of commit 86327ff the fault check
       passed: under the patch the model read -3.18, -2.49 and -3.60 dB
       against -3.27, -2.45 and -3.80 dB on the transistors at tt,
       slow_cold and fast_hot, so model_agreement (at most 0.20 dB) stayed
       met while model_gain failed.
   * - R21
     - CI could exceed 30 minutes after extraction.
     - serious
     - One extracted transient timed first: the conversion bench at tt took
       43 s with both drawn blocks extracted against 22 s on the schematic,
       alone on the machine. Start-up mismatch, crossings and overdrive
       stay outside CI. The model bench takes four transients a corner
       (the LO drive, two held RF levels and the chain) and its .ac,
       .noise and operating points, about 2 minutes a corner with the
       core extracted.
     - README's table of bench wall times (`python3 -m aboardmix.walltime`)
       and CI's total.
   * - R22
     - A drawn block's own row cannot run on ideal gate voltages.
     - serious
     - bench/balun.sp and bench/core_gain.sp include the bias cell and the
       neighbouring blocks as schematics.
     - signoff/rf_balun.toml (balun_gain) and signoff/gilbert_core.toml
       (core_gain) at three corners.
   * - R23
     - The largest VCE was 1.44 V at slow_cold, above the 1.4 V guaranteed
       BVCEO.
     - minor
     - 1.4 V design target at slow_cold too (failure 2.7).
     - headroom bench at slow_cold (vce_breakdown).
   * - R24
     - Above compression the if_balun reached 1.83 to 2.04 V of VCE.
     - serious
     - if_balun sized for the Gilbert cell's limiting swing (failure 2.8).
     - `make overdrive` (doc/records/overdrive.csv), RF -18 to +5 dBm at
       slow_cold and fast_hot.
   * - S2
     - A 1 us supply ramp at slow_cold settled 75 to 125 ns after its end,
       because the reference amplifier wound up while VCC was low.
     - moderate
     - Windup clamp from the amplifier output to the second-stage drain
       (failure 3.9).
     - startup bench at every corner with 100 ns and 1 us ramps
       (bias_startup_slow_ramps, a row of the project's own).
   * - S3
     - With the IF balun mended, the quad's peak forward VBC was 0.34 V at
       slow_cold, and 0.32 V at a crossing with fast passives.
     - moderate
     - Smaller LO swing at the quad bases, lower vbce, and 170 ohm Gilbert
       degeneration to keep the core gain (failures 1.9, 2.9, 2.10).
     - headroom bench at every corner; `make crossings`;
       signoff/gilbert_core.toml (core_gain).
   * - R25
     - With en low and the tails off, a balun tail settles near VCC less a
       VBE at leakage, and the off cascode under it takes 2.3 to 3.0 V.
     - serious
     - vbrf and vblo held a VBE below VCC by the npn13G2 helpers, vbp and
       vbce by dividers on the follower bases, vgt to ground and vgc held by
       pd at 1.0 to 1.2 V. The HBTs stay inside 1.6 V of VCE. With no
       current in the loads, VCE plus the cascode drain voltage equals VCC,
       so a cascode drain-bulk of 1.3 V cannot be held in this topology, and
       the bias cell's own stacks have no individual holds (failure 8.11).
     - standby_headroom (HBT VCE, met) and standby_headroom_mos (open, in
       signoff/pending) at every corner. The crossings were not run in
       power-down.
   * - R26
     - Standby current near 135 uA at fast_hot before any hold, and a
       start-up branch that re-arms when the reference falls.
     - serious
     - The 47 kohm amplifier tail and the start-up divider hang from a
       switched supply, the second stage is held off, and the reference
       heads are pulled off (failure 8.2).
     - standby_current at every corner with the breakdown by block; the
       planted slip amp_tail_unswitched.
   * - R27
     - A rail-to-rail control line puts the full supply on one device, and
       an sg13_hv input gate sees VCC while every locked bench ties en high.
     - serious
     - en through a 12 kohm rppd and a two-diode clamp into sg13_hv gates;
       pd, runh and pdh are limited-swing lines. The runh shifter's hv drain
       still rises to VCC with en low (failure 8.10).
     - hv_headroom and hv_headroom_junction (running, met);
       standby_headroom_hv and standby_headroom_hv_junction (open).
   * - R28
     - A wake-up judged on the supply current alone passes with vbrf 0.6 V
       off its running value.
     - moderate
     - Wake-up ends when the current is within 2 % and the six bias outputs
       are within 10 mV; vgc held in power-down, so no kick capacitor acts
       on the en edge; vbrf and vblo followers at 600 uA (failure 8.9).
     - wake_up at every corner (open, 61.5 ns at slow_cold); `make wakeup-mismatch`
       (doc/records/wakeup-mismatch.md).
   * - R29
     - The power-down rows had no CPU budget.
     - moderate
     - Power-down benches in the form of the start-up bench, LO port
       terminated, one transient a corner each.
     - The README's wall times of the standby and wakeup benches. The
       all-extracted transient is not timed yet, because three blocks are
       still schematics.
   * - R30
     - The drawn cells carried 3 to 5 times the via current rating.
     - serious
     - Every strap and cut array sized for its design current at half the
       technology LEF's rule (failure 6.7).
     - The current-density table that each layout script prints, in the
       README, every ratio at most 0.48; the script fails above 0.5.
   * - R31
     - Quad HBTs 23 to 35 um from a vss tap, dummy taps on floating metal,
       no dummies at the rf_balun pair's ends.
     - moderate
     - Tap rows beside every HBT row wired to vss on metal, every dummy
       strapped to its tap row, a tied-off dummy at each end of the
       rf_balun pair.
     - LVS and DRC of both drawn cells; the layout plots.
   * - R32
     - lop carried 18 % more capacitance than lon, and the isolation without
       mismatch was 66.7 dB.
     - moderate
     - LO and output bands crossed at the centre with vss shields, the cn
       track matched to cp (failure 6.12).
     - lo_if_isolation_nominal (at least 70 dB at tt, 76.79 dB in the CI
       run of 5f03601), a row of the project's own.
   * - R33
     - A stock Python stopped the set-up at the first pip install.
     - moderate
     - A virtual environment under build/, first on the PATH of every
       recipe (failure 5.10).
     - A clean-clone run of `make check` and `make demo` with
       /usr/bin/python3 first on the PATH and an empty HOME.
   * - R34
     - The sg13_lv NMOS helpers on vbrf and vblo carried 2.3 to 2.9 V source
       to bulk while the mixer ran.
     - moderate
     - Two npn13G2 followers each (failure 8.1); the running headroom bench
       covers every MOS terminal pair.
     - mos_headroom at every corner (1.275 V at worst, met after three
       attempts, failure 8.8); hv_headroom and hv_headroom_junction.
   * - R35
     - sg13_hv was held to its card's SOA values (3.0 V VGS, VGD and VDS,
       1.6 V drain-bulk), which forbid any sg13_hv NMOS drain above 1.6 V in
       this p-substrate kit, while the kit's own IO cells run sg13_hv
       between rails at IOVDD 3.0, 3.3 and 3.6 V.
     - serious
     - sg13_hv held to 3.6 V on every terminal pair in the power-down rows,
       with that source in each row's reason. The en input devices keep
       the card's 3.0 V and 1.6 V while running, behind a PMOS diode clamp.
     - standby_headroom_hv, sleep_headroom_hv, wake_headroom_hv and
       hv_headroom_all at 3.6 V; hv_headroom and hv_headroom_junction at
       3.0 and 1.6 V on the en input devices (2.36 V and 0.2 mV at fast_hot).
   * - R36
     - With en low, 34 sg13_lv devices carried close to VCC across a pair,
       thin gate oxide included.
     - serious
     - Power-down by switched rails: every block and the bias behind an
       sg13_hv header with a pull-down, so every rail of the chain falls to
       vss.
     - standby_headroom_mos (0.10 V at worst) and standby_headroom (0.15 V)
       at every corner.
   * - R37
     - en between its thresholds left the chain half on and stable.
     - serious
     - One enable cell with a hysteresis of 0.14 to 0.20 V drives every
       header.
     - en_threshold_rising, en_threshold_falling and en_hysteresis at every
       corner, and at the crossings in doc/records/power-down-crossings.md.
   * - R38
     - en held low through a supply ramp ran the tails for 60 ns, and a 5 ns
       pulse woke the chain and left it drifting for 2 us.
     - serious
     - Capacitors from the enable cell's inner nodes to vcc keep the headers
       off while vcc ramps with en low; no level is held in standby. A
       falling-edge deglitch sets the shortest low pulse (25 to 40 ns); a
       high pulse of 0.2 ns wakes the chain for the deglitch time.
     - standby rows over the whole run, supply ramp included; the threshold
       bench's pulse search.
   * - R39
     - The wake-up took 54 to 62 ns.
     - moderate
     - A wake-up from cold rails as a start-up, with a faster bias start
       (failure 9.4).
     - wake_up, open at 55.8 ns at slow_cold (46.5 and 46.9 ns at tt and
       fast_hot) after four recorded attempts (failure 9.11); make
       wakeup-mismatch.
   * - R43
     - A rail left switched off drains only through its own block, so rails
       and base levels stay charged over stacks with no current.
     - serious
     - sg13_hv NMOS pull-downs on every rail and on vbrf and vblo, turned on
       only once both headers are sensed off.
     - sleep_headroom and sleep_headroom_mos, met at every corner;
       sleep_headroom_hv open at every corner (failure 9.7).
   * - R44
     - A rail that rises before its bias runs puts its stacks at zero
       current on every wake.
     - serious
     - The bias header first, the chain headers once the bias header is
       sensed on, the if_balun on the core's rail (failure 9.3).
     - wake_headroom, met at every corner (1.56 V at worst), and
       wake_headroom_mos, open at 1.536 V at fast_hot on the core's sink
       cascodes (failures 9.9 and 9.10).
   * - R45
     - The wake-up budget left no room for the enable cell, and the locked
       start-up row now holds the enable cell and the headers.
     - moderate
     - Deglitch on the falling edge only, 2 to 3 ns from en to the bias
       header, chain gate slewed by a current-limited stack (failure 9.8).
     - bias_startup at every corner (38.6 / 34.7 / 38.7 ns for the 10 ns
       ramp); wake_up open.
   * - R46
     - A header drop of 20 to 30 mV on the bias rail could wind the
       reference up at slow_cold.
     - serious
     - Headers at 0.5 mm per mA, 13 mV at slow_cold on every rail, and the
       heads held on by the start branch while the rail rises.
     - bias_stability at slow_cold.
   * - R47
     - Header drops unequal by up to 10 mV move the DC VCB of collectors
       biased from another rail.
     - minor
     - Every header sized at 0.5 mm per mA of its block's current, so the
       drops match.
     - vcb_dc_min_v of the headroom bench at every corner (28 mV or more).
   * - R48
     - Core rail rising before the LO rail and bias: quad HBT at 1.62 V on
       ramps; start-up 54.7 ns at ss, 3.0 V, 85 C.
     - minor
     - Rail order LO, RF, core (failure 9.14); faster bias (9.15).
     - startup_headroom, bias_startup_slow_hot.
   * - R49
     - Parts of the rf_balun cascode and mirror N+ Activ up to 25.9 um from
       a substrate tie, against the 20 um of LU.b; the kit's deck passes a
       shape that reaches a tie anywhere.
     - serious
     - A ptap1 row between the cascode and the mirror (failure 6.14); every
       part within 12.62 um of a tie.
     - The shared drawing step's tie reach, which fails a layout script on a
       part farther than 20 um; its tests in tests/test_layout.py, with the
       planted rf_balun_middle_tap_missing.patch; rf_balun DRC and LVS.
