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
The table below gives each case, its severity, the fix and the bench, test or
run that covers it. Figures named here come from the schematic runs listed in
the README.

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
     - headroom bench at RF 1 and 8 GHz, every corner (vce_breakdown). Its
       forward VBC at a peak reaches 0.41 V at slow_cold, above the plan's
       0.3 V rule, and stays open here.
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
     - conversion and headroom benches at slow_cold and fast_hot. The
       crossings run is not built yet (signoff/pending).
   * - R7
     - VCC-referenced base levels make the lo_balun VCE grow at -40 C.
     - moderate
     - lo_balun DC VCE near 0.9 V.
     - headroom bench at RF 1 GHz (LO 0.8 GHz) at slow_cold.
   * - R8
     - Two instances a side with 38 ohm of degeneration give 29.4 dB LO-to-IF
       isolation at the worst of 30 samples.
     - serious
     - Four instances a side in the RF pair, 190 ohm bridged degeneration.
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
