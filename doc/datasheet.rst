..
   ==============================================================================
   datasheet.rst   aboard-mixer datasheet
   ==============================================================================

aboard-mixer datasheet
======================

1 Description
-------------

aboard-mixer is a down-conversion mixer for RF inputs from 1 to 8 GHz on the
IHP SG13G2 SiGe BiCMOS process. Its RF and LO ports are single-ended 50 ohm
inputs, and its IF port is a single-ended 50 ohm output at 200 MHz with the
LO on the low side (f_LO = f_RF - 200 MHz, -5 dBm). Active baluns take the
place of passive ones at all three ports, so the whole path from the RF pad
to the IF pad sits on one die. The RF balun is an emitter-degenerated
differential pair driven on one base, the LO balun has the same topology, the
mixer is a double-balanced Gilbert cell with a degenerated RF pair and
cascoded sinks, and the IF balun is a push-pull of a common-collector and a
common-emitter stage with a series resistor to 50 ohm. A resistor-referenced
bias cell with start-up and one regulation loop sets every tail current and
base level. The supply is 3.0 to 3.6 V.

The IP has no logic. Its bias, switching and conversion are analog, so no
logic testbench, synthesis flow or logic fault applies.

::

    RF pad ─ rf_match ─ rf_balun ══ AC ══╗
                                         gilbert_core ══ if_balun ─ IF pad
    LO pad ─ lo_match ─ lo_balun ══ DC ══╝
                   bias ─ tail gates and VCC-referenced base levels to every block
    en pad ─ enable ─ supply_switch headers ─ switched rail of each block

The blocks of the chain are listed below, with the tail current that each
draws at tt.

.. list-table::
   :header-rows: 1
   :widths: 16 64 12

   * - Block
     - Function
     - Tail (mA)
   * - rf_balun
     - 80 ohm termination, degenerated pair of 8 npn13G2 a side, single-ended
       to differential with 13 dB of gain (drawn)
     - 6
   * - lo_balun
     - Same topology, 80 ohm loads, DC-coupled to the quad bases
     - 4
   * - gilbert_core
     - AC-coupled RF pair of 4 npn13G2 a side with 170 ohm bridged
       degeneration, cascoded sinks, cross-quad, 310 ohm loads (drawn)
     - 2 x 2
   * - if_balun
     - Input clamp, push-pull of a CC and a CE stage, 36 ohm series resistor
       and DC block to the 50 ohm port, IF node emptied in standby
     - 6
   * - bias
     - rppd-referenced current with one regulation loop and start-up from a
       cold rail, tail gates and VCC-referenced base levels
     - about 3.6 in all
   * - enable
     - en input, threshold with hysteresis, falling-edge deglitch, sensed
       break-before-make drivers of the headers and pull-downs, the chain
       headers turned on in the order LO, RF, core (always on)
     - none
   * - supply_switch
     - sg13_hv PMOS header at 0.5 mm per mA of its block's current, 25 pF of
       rail decoupling, sg13_hv NMOS pull-down; one for the bias, the
       rf_balun, the lo_balun, and the gilbert_core with the if_balun
     - none
   * - rf_match, lo_match
     - 25 pF DC block and 0.5 nH with Q = 10 at 5 GHz
     - none

2 Pins
------

The top cell ``aboard_mixer`` has the six pins below, in the order of its
subcircuit (``aboard_mixer rf lo if en vcc vss``).

.. list-table::
   :header-rows: 1
   :widths: 10 10 60

   * - Pin
     - Type
     - Function
   * - rf
     - input
     - RF input, 50 ohm, DC-blocked on chip
   * - lo
     - input
     - LO input, 50 ohm, DC-blocked on chip
   * - if
     - output
     - IF output, 50 ohm, DC-blocked on chip
   * - en
     - input
     - Enable, active high. Reads 0.3 V and below as low and 0.9 V and above as
       high at every corner, so 1.2 V logic can drive it, with a hysteresis of
       0.14 V or more. Takes any level up to VCC through a 1 kohm series rppd
       and a clamp of two diode-connected sg13_hv PMOS. A 1 Mohm pull-down
       holds an open en low, so an unconnected IP stays off.
   * - vcc
     - supply
     - 3.0 to 3.6 V
   * - vss
     - ground
     - ground and substrate

3 Absolute maximum ratings
--------------------------

Stresses beyond the values below may damage the device. Each value is the
edge of what was simulated, and no margin beyond it was characterised.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Parameter
     - Rating
     - Basis
   * - Supply voltage
     - 3.6 V
     - Highest supply of the corners and crossings. While running, the
       largest VCE of any HBT there is 1.35 V against the kit's BVCEO of
       1.6 V (run K). During a supply ramp with en high, the rf_balun and
       lo_balun pair HBTs pass 1.6 V at 3.6 V and -40 C on ramps of 30 to
       100 ns, up to 1.70 V (run M); at fast_hot the ramps of 100 to 150 ns
       read 1.33 V at most (run A).
   * - RF input power
     - -10 dBm
     - Highest level of the overdrive sweep (run L) at which every device
       holds its limit: the largest VCE is 1.56 V and the largest sg13_lv
       pair 1.29 V. At 0 and +5 dBm the rf_balun's tail MOS passes the
       1.3 V sg13_lv limit at fast_hot, RF 1 GHz (1.49 and 1.64 V drain to
       bulk).
   * - LO input power
     - -5 dBm
     - Only the nominal LO level was simulated.
   * - en input voltage
     - VCC
     - The series rppd and the clamp hold the input gate at 2.36 V at most
       with en at VCC through an external 1 kohm, which every locked bench
       applies. With en tied straight to VCC the gate sits higher.
   * - Junction temperature
     - -40 to 85 C
     - Temperature range of the corners.

The pads carry no ESD protection in this IP, so ESD ratings are not given.

4 Operating conditions
----------------------

The electrical characteristics hold under the conditions in this table.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage, VCC
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - RF frequency
     - 1
     -
     - 8
     - GHz
   * - LO power, f_LO = f_RF - 200 MHz
     -
     - -5
     -
     - dBm
   * - IF frequency
     -
     - 200
     -
     - MHz
   * - Source and load impedance
     -
     - 50
     -
     - ohm
   * - en high
     - 0.9
     -
     - VCC
     - V
   * - en low
     - 0
     -
     - 0.3
     - V

The corners of every run are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 48

   * - Corner
     - Process
     - VCC (V)
     - Temp (C)
     - Passives and HBTs
   * - tt
     - tt
     - 3.3
     - 27
     - typical
   * - slow_cold
     - ss
     - 3.0
     - -40
     - worst case (res, cap and hbt wcs)
   * - fast_hot
     - ff
     - 3.6
     - 85
     - best case (res, cap and hbt bcs)

5 Electrical characteristics
----------------------------

The table gives every row of the specification and the other figures that a
user needs. Min and max are taken over the three corners of section 4, and
typ is the tt figure. A figure marked at tt was run there alone. Every bench
drives en from VCC through 1 kohm, except the power-down benches. In the source column, *extracted*
means that the rf_balun and the gilbert_core are simulated from their
extracted layouts (C only) and the other blocks from their schematics, with
pad and wire estimates. The runs are named in section 5.1.

.. list-table::
   :header-rows: 1
   :widths: 26 24 8 8 8 7 10 11 8

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
     - Run
   * - Conversion gain
     - RF 1, 3, 5 and 8 GHz, RF -30 dBm
     - 6.16
     - 7.67
     - 8.97
     - dB
     - >= 3
     - extracted
     - A
   * - Conversion gain
     - RF 5 GHz
     - 6.80
     - 7.67
     - 9.54
     - dB
     - >= 3
     - extracted
     - A
   * - Conversion gain
     - RF 10 GHz
     - 5.64
     - 6.48
     - 8.87
     - dB
     - >= 0 (stretch)
     - extracted
     - A
   * - Conversion gain, model
     - RF 1 to 8 GHz
     - 6.47
     - 7.75
     - 8.81
     - dB
     -
     - model
     - C
   * - Conversion gain, model
     - RF 5 GHz
     - 6.99
     - 7.76
     - 9.41
     - dB
     - >= 3 (model_gain)
     - model
     - A
   * - Model gain error
     - RF 5 GHz, model less transistors, magnitude
     - 0.08
     - 0.08
     - 0.18
     - dB
     - <= 1
     - model and extracted
     - A
   * - DSB noise figure, estimate
     - RF 5 GHz, quad held switched
     - 8.25
     - 9.29
     - 9.96
     - dB
     - <= 15, <= 12 at tt (stretch)
     - extracted
     - A
   * - DSB noise figure, estimate with the quad's switching noise
     - RF 5 GHz, section 7
     - 8.94
     - 10.00
     - 10.82
     - dB
     -
     - extracted
     - E
   * - RF-port S11
     - 1 to 8 GHz, largest
     - -13.17
     - -11.97
     - -10.91
     - dB
     - <= -8
     - extracted
     - A
   * - LO-port S11
     - LO 0.8 to 7.8 GHz, largest, small-signal, quad at balance
     - -12.29
     - -11.34
     - -10.50
     - dB
     -
     - extracted
     - I
   * - IF-port S22
     - 200 MHz
     - -15.34
     - -14.47
     - -13.03
     - dB
     -
     - extracted
     - I
   * - Input 1 dB compression
     - RF 5 GHz, tt
     -
     - -11.54
     -
     - dBm
     - >= -18
     - extracted
     - A
   * - Input IP3, transistors
     - RF 1, 5 and 8 GHz, two tones 50 MHz apart, tt
     - -0.87
     - -0.87
     - -0.77
     - dBm
     -
     - extracted
     - D
   * - Input IP3, model
     - RF 1 to 8 GHz, two tones 50 MHz apart, tt and fast_hot
     - -0.62
     - -0.21
     - 0.22
     - dBm
     -
     - model
     - C
   * - LO-to-IF isolation
     - LO 5 GHz, 30 fixed-seed mismatch samples, tt, untrimmed
     - 45.17
     - 56.37 (median)
     - 66.18
     - dB
     - >= 30 (worst sample)
     - extracted
     - A
   * - LO-to-IF isolation, no mismatch
     - LO 5 GHz, tt
     -
     - 72.34
     -
     - dB
     - >= 70 at tt
     - extracted
     - A
   * - LO-to-IF isolation, no mismatch
     - LO 4.8 GHz
     - 73.89
     - 76.59
     - 76.59
     - dB
     -
     - extracted
     - I
   * - LO-to-RF isolation, no mismatch
     - LO 4.8 GHz, into the RF source
     - 91.95
     - 93.41
     - 93.41
     - dB
     -
     - extracted
     - I
   * - RF-to-IF isolation
     - RF 5 GHz at the IF port, LO running
     - 29.88
     - 31.94
     - 31.94
     - dB
     -
     - extracted
     - I
   * - Supply current
     - LO running, mean of a transient, tt
     -
     - 25.62
     -
     - mA
     - <= 36 at tt
     - extracted
     - A
   * - Standby current
     - en at 0.3 V, mean of a transient
     - 0.0004
     - 0.017
     - 1.12
     - uA
     - <= 20
     - extracted
     - A
   * - Wake-up time
     - 1 ns en edge to 0.9 V, current within 2 % and bias outputs within 10 mV
     - 46.5
     - 46.5
     - 55.8
     - ns
     - <= 50 (missed at slow_cold)
     - extracted
     - A
   * - Inrush peak current
     - after the en edge
     - 93.5
     - 111.8
     - 130.3
     - mA
     -
     - extracted
     - A
   * - Inrush charge
     - above the running current, after the en edge
     - 0.63
     - 0.76
     - 0.86
     - nC
     -
     - extracted
     - A
   * - Bias start-up
     - 10 ns and 10 us supply ramps, en high, to 2 % of the final current
     - 0.0
     - 38.6
     - 38.7
     - ns
     - <= 50
     - extracted
     - A
   * - Bias start-up, slow ramps
     - 100 ns and 1 us supply ramps
     - 4.9
     - 26.5
     - 34.0
     - ns
     - <= 50
     - extracted
     - A
   * - Largest VCE of any HBT
     - RF -18 dBm at 1 and 8 GHz
     - 1.22
     - 1.25
     - 1.32
     - V
     - <= 1.6
     - extracted
     - A
   * - Breakdown margin
     - 1.6 V BVCEO less the largest VCE
     - 0.28
     - 0.35
     - 0.38
     - V
     -
     - extracted
     - A
   * - Largest sg13_lv terminal-pair voltage
     - running, RF -18 dBm at 1 and 8 GHz
     - 1.09
     - 1.09
     - 1.26
     - V
     - <= 1.3
     - extracted
     - A
   * - Largest VCE of any HBT, en low
     - standby run, supply ramp included
     - 0.11
     - 0.13
     - 0.15
     - V
     - <= 1.6
     - extracted
     - A
   * - Largest sg13_lv terminal-pair voltage, en low
     - standby run, supply ramp included
     - 0.07
     - 0.09
     - 0.10
     - V
     - <= 1.3
     - extracted
     - A
   * - Largest sg13_hv terminal-pair voltage, en low
     - standby run, supply ramp included
     - 3.00
     - 3.30
     - 3.60
     - V
     - <= 3.6
     - extracted
     - A
   * - Largest VCE of any HBT, en falling
     - 1 us after en falls while running
     - 1.17
     - 1.32
     - 1.42
     - V
     - <= 1.6
     - extracted
     - A
   * - Largest sg13_lv terminal-pair voltage, en falling
     - 1 us after en falls while running
     - 1.15
     - 1.22
     - 1.27
     - V
     - <= 1.3
     - extracted
     - A
   * - Largest sg13_hv terminal-pair voltage, en falling
     - 1 us after en falls while running
     - 3.81
     - 3.82
     - 3.84
     - V
     - <= 3.6 (missed)
     - extracted
     - A
   * - Largest VCE of any HBT, wake-up
     - from settled standby, en edge to the end of the wake-up
     - 1.30
     - 1.46
     - 1.56
     - V
     - <= 1.6
     - extracted
     - A
   * - Largest sg13_lv terminal-pair voltage, wake-up
     - from settled standby, en edge to the end of the wake-up
     - 1.29
     - 1.38
     - 1.54
     - V
     - <= 1.3 (missed at tt and fast_hot)
     - extracted
     - A
   * - Largest sg13_hv terminal-pair voltage, wake-up
     - from settled standby, en edge to the end of the wake-up
     - 3.21
     - 3.50
     - 3.77
     - V
     - <= 3.6 (missed)
     - extracted
     - A
   * - Largest sg13_hv terminal-pair voltage, running
     - headers and enable cell, RF -18 dBm at 1 and 8 GHz
     - 3.00
     - 3.30
     - 3.6004
     - V
     - <= 3.6 (missed at fast_hot)
     - extracted
     - A
   * - Largest en input gate voltage, running
     - en at VCC through 1 kohm, VGS, VGD, VGB, VDS
     - 2.33
     - 2.35
     - 2.36
     - V
     - <= 3.0
     - extracted
     - A
   * - en rising threshold
     - enable cell with its headers, slow sweep
     - 0.620
     - 0.716
     - 0.811
     - V
     - <= 0.9
     - schematic
     - A
   * - en falling threshold
     - enable cell with its headers, slow sweep
     - 0.424
     - 0.547
     - 0.668
     - V
     - >= 0.3
     - schematic
     - A
   * - en hysteresis
     - rising less falling threshold
     - 0.142
     - 0.169
     - 0.196
     - V
     - >= 0.1
     - schematic
     - A
   * - Shortest en pulse that powers down
     - low pulse from running, 5 ns steps
     - 25.1
     - 25.1
     - 30.1
     - ns
     -
     - schematic
     - A
   * - en input current
     - en at VCC through 1 kohm, into the clamp, tt
     -
     - 0.45
     -
     - mA
     -
     - extracted
     - B
   * - Bias loop phase margin
     - about a settled state
     - 66.5
     - 67.2
     - 77.6
     - deg
     - >= 45
     - extracted
     - A

For the conversion gain over 1 to 8 GHz, typ is the tt figure at 5 GHz and
the tt figures run from 7.01 dB (8 GHz) to 8.07 dB (1 GHz). The LO-to-IF
figures without mismatch are nominal. The isolation of the product is the
worst of the mismatch samples, 45.17 dB, and never the nominal figure. The
wake-up time, the sg13_lv terminal pairs through the wake-up and the sg13_hv
terminal pairs at fast_hot miss limits of the project's own and stand open
(section 9.1). The power-down characteristics are in section 5.3.

5.1 Runs
~~~~~~~~

Every figure of section 5 comes from one of these runs. Runs C to F were made
before power-down by switched rails, on the chain of their own commit.

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - Run
     - What was run
   * - A
     - ``signoff run signoff/aboard_mixer.toml`` in the clean-clone CI run of
       commit cbb2015 (``.ci/run`` with an empty HOME), which ended SIGNOFF
       OPEN with five power-down rows of the project's own in signoff/pending.
   * - B
     - ``make block-currents`` at commit 5c5fbe2 (doc/records/block-currents.md).
   * - C
     - ``make maps`` at commit 23d5875: the model bench at the three corners,
       then the model over RF 0.5 to 10 GHz (doc/records/maps.csv and
       doc/records/model_parameters.csv).
   * - D
     - ``make iip3`` at commit d5fe4c6 (doc/records/iip3.md).
   * - E
     - ``make quad-noise`` at commit df0ba0d (doc/records/quad-noise.md).
   * - F
     - ``make block-product`` at commit 6a3b62d (doc/records/block-product.md).
   * - G
     - ``make power-down-crossings`` at commit 2780b87: the standby, wakeup,
       sleep and en_thresholds benches at the five crossings
       (doc/records/power-down-crossings.md).
   * - H
     - ``make wakeup-mismatch`` at commit 2780b87: the wakeup bench with 30
       fixed-seed mismatch samples at tt and slow_cold
       (doc/records/wakeup-mismatch.md).
   * - I
     - The clean-clone CI run of commit 5f03601, before power-down by
       switched rails. The port and isolation figures marked I come from
       that run and were not measured again on the switched rails.
   * - K
     - ``make crossings`` at commit 2780b87: conversion, s11, noise, current,
       startup, headroom and bias_loop at the five crossings
       (doc/records/crossings.md).
   * - L
     - ``make overdrive`` at commit 5c5fbe2: the headroom bench at RF -18 to
       +5 dBm (doc/records/overdrive.csv).
   * - M
     - ``make cold-ramps`` at commit 5c5fbe2: supply ramps of 30 to 150 ns to
       3.6 V at -40 C with en high (doc/records/cold-ramps.md).
   * - N
     - ``make short-sleep`` at commit 5c5fbe2: a wake 300 ns after en falls
       while running (doc/records/short-sleep.md).

5.2 Supply current and IIP3
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The supply current splits between the rails as below (run B, LO running,
mean from 10 to 20 ns of the transient, with en at VCC through 1 kohm). Each
rail's figure is the current through its header. The rest of the supply
current is the en clamp's, about 0.45 mA with en at VCC through the bench's
1 kohm, which the enable cell's own 5 uA does not include.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - Rail
     - tt (mA)
     - slow_cold (mA)
     - fast_hot (mA)
   * - vcc_rf (rf_balun)
     - 6.54
     - 6.26
     - 7.00
   * - vcc_lo (lo_balun)
     - 4.35
     - 4.16
     - 4.66
   * - vcc_core (gilbert_core and if_balun)
     - 9.78
     - 9.13
     - 10.66
   * - vcc_bias (bias)
     - 4.50
     - 4.20
     - 5.03
   * - enable cell
     - 0.005
     - 0.005
     - 0.005
   * - Supply, en clamp included
     - 25.62
     - 24.05
     - 27.96

The input IP3 of the transistors (run D) and of the model (run C) at tt is
compared below, both from two tones 50 MHz apart at -30 and -24 dBm a tone,
taken at the lower level from the larger IM3 product. The model reads at
most 1.0 dB above the transistors, inside the 2 dB within which it is taken
to carry the IIP3.

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 18

   * - RF (GHz)
     - Transistors (dBm)
     - Model (dBm)
     - Difference (dB)
   * - 1
     - -0.85
     - -0.36
     - 0.49
   * - 5
     - -0.87
     - -0.21
     - 0.66
   * - 8
     - -0.77
     - 0.22
     - 0.99

With the tones 100 MHz apart, the IM3 products (100 and 400 MHz) fall on
the difference and the second harmonic of the IF tones, so that spacing is
not used. Run D keeps such a point at 5 GHz, which fails its slope check
(3.68 and 3.64) and reads 3.3 dB high.

5.3 Power-down
~~~~~~~~~~~~~~

Each block runs from its own rail behind an sg13_hv PMOS header of 0.5 mm
per mA of its current, with 25 pF of decoupling and an sg13_hv NMOS
pull-down. The if_balun shares the gilbert_core's header. The enable cell is
the only circuit on vcc while en is low. On a rising en the pull-downs
release, the bias header turns on 2 to 3 ns after the threshold, and the
chain headers follow once the bias header is sensed on, in the order LO, RF,
core: the RF and core headers take their gates through 500 and 700 ohm, so
that the LO rail, which lifts the quad bases, leads and the core rail, whose
loads lift the quad collectors, comes last. On a falling en,
after a deglitch of 25 to 40 ns, the chain headers open, then the bias
header, and then the pull-downs close, and in standby an sg13_hv NMOS
empties the if_balun's IF node and DC block. The figures of run A are listed
below by corner.

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 14

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Standby current, en at 0.3 V (uA)
     - 0.017
     - 0.0004
     - 1.12
   * - of which the enable cell (uA)
     - 0.014
     - 0.0004
     - 0.85
   * - of which the four headers (uA)
     - 0.003
     - 0.0001
     - 0.27
   * - en threshold to bias header on (ns)
     - 2.29
     - 2.63
     - 2.08
   * - Bias rail rise, 10 to 90 %, threshold bench (ns)
     - 3.4
     - 3.8
     - 3.1
   * - Fastest chain rail (LO) rise, 10 to 90 %, threshold bench (ns)
     - 2.1
     - 2.3
     - 2.0
   * - Shortest high pulse that wakes the IP (ns)
     - 0.2
     - 0.3
     - 0.2
   * - Shortest low pulse that powers it down (ns)
     - 25.1
     - 30.1
     - 25.1
   * - Wake-up time (ns)
     - 46.5
     - 55.8
     - 46.9
   * - Inrush peak (mA)
     - 111.8
     - 93.5
     - 130.3
   * - Inrush charge (nC)
     - 0.76
     - 0.63
     - 0.86
   * - en falling to supply current under 1 % of running (ns)
     - 47.6
     - 51.7
     - 43.1
   * - Supply current, running (mA, run A at tt, run B elsewhere)
     - 25.62
     - 24.05
     - 27.96

At the five crossings (run G) the thresholds stay between 0.594 and 0.833 V
rising and 0.405 and 0.681 V falling, with a hysteresis of 0.141 V or more,
and the standby current stays at or under 1.12 uA. With 30 mismatch samples
(run H) the wake-up takes 44.6 to 47.8 ns at tt and 54.4 to 58.7 ns at
slow_cold. The wake-up figures start from settled standby. A wake 300 ns
after en falls while running (run N) takes 54.7 / 63.1 / 47.3 ns at tt /
slow_cold / fast_hot, and its largest VCE is 1.52 / 1.75 / 1.29 V: the
if_balun's CC device passes 1.6 V at slow_cold.

6 Typical characteristics
-------------------------

The conversion gain of the model over RF 0.5 to 10 GHz at each corner is
drawn below with the transistors' figures at 1, 3, 5 and 8 GHz (run C for
the model; the transistors' dots come from the CI run of commit c543246,
before power-down by switched rails, and run A reads within 0.05 dB of
them at 5 GHz). The model is fitted at RF 5 GHz, and
it reads up to 0.35 dB above the transistors at 8 GHz.

.. image:: plots/model_gain_map.png

The IIP3 map of the model (run C) is drawn from two tones 50 MHz apart at
-30 and -24 dBm a tone, measured by the same code as the transistors' record.
At slow_cold the fitted third-order term is small and expansive
(rf_cubic = 0.37, against 1/3 at which it vanishes), so the IM3 slope there
is 3.8 and the intercepts, drawn with hollow markers, are not IIP3 figures.
At RF 0.5 GHz the LO harmonics mix onto the IM3 frequencies, so the map
starts at 1 GHz.

.. image:: plots/model_iip3_map.png

The curves below come from the runs of run A. The RF-port S11 is drawn at
each corner, the compression at tt and RF 5 GHz, the LO-to-IF isolation of
the 30 mismatch samples at tt, and the conversion gain and the noise figure
estimate at each corner.

.. image:: plots/curve_rf_s11.png

.. image:: plots/curve_compression.png

.. image:: plots/curve_lo_if_isolation.png

.. image:: plots/curve_gain_noise.png

The layouts of the drawn blocks are shown below.

.. image:: plots/rf_balun_layout.png

.. image:: plots/gilbert_core_layout.png

7 Noise figure estimate
-----------------------

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the noise figure is an estimate from .noise with the quad held
switched by a DC current into the lo_balun input. The RF side (source, match,
termination, rf_balun, Gilbert RF pair and sinks) is taken at 5 GHz at the
core outputs and referred to the source through the held-switched gain. The
Gilbert loads and the if_balun are taken at 200 MHz at the IF port and
referred to the input through the conversion gain of a transient, against the
source noise of both sidebands. The estimate leaves out the quad's switching
noise, noise folded from the LO harmonics and the noise of the LO path, so it
reads low.

The quad's switching noise is bounded by ``make quad-noise`` (run E). The
quad's base voltage over one LO cycle is taken from a transient with the LO
running, and the quad is held at 32 phases of that cycle by the hold current.
A .noise run at the IF at each phase gives the noise of the quad and the LO
path, whose average over the cycle, less the fully held value, is referred to
the input like the IF side. It adds the line below to the estimate.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - DSB noise figure, estimate
     - tt (dB)
     - slow_cold (dB)
     - fast_hot (dB)
   * - Quad held switched (rows noise_figure)
     - 9.28
     - 8.37
     - 9.96
   * - With the quad's switching noise
     - 10.00
     - 8.94
     - 10.82

This is still an estimate. It leaves out the RF-side noise folded from the LO
harmonics and the correlation of the cyclostationary noise, and it takes
every phase as settled. The LO path through the quad adds less than 1e-4 to
the noise factor, because the double-balanced quad cancels it.

8 Behavioural model
-------------------

``model/aboard_mixer.va`` is a Verilog-A model with the ports rf, lo, ifout
and gnd (the IF port cannot be named ``if``, a keyword of the language).
``make model`` compiles it with OpenVAF, and CI builds it from source. It is
written with continuous-time constructs only (ddt, tanh, white_noise). Its
equations are the following:

- The RF and LO ports are a parallel RC each.
- The RF path is a transconductance with one high-pass and two poles, from
  the RF port voltage to the differential current of the Gilbert RF pair.
  The pair current limits as i_rf_max tanh(u + rf_cubic u^3), where u is the
  linear current over i_rf_max. The tanh sets the hard limit at the tail, and
  rf_cubic sets the third-order term apart from it.
- The LO path has one high-pass and one pole, and the quad drive limits as
  v_lo_max tanh(v / v_lo_max). The quad steers the pair current by
  tanh(z + switch_cubic z^3) with z the drive over v_switch.
- The product of the RF pair current and the steering flows into the Gilbert
  load (r_load parallel c_load). The IF port is a Thevenin source, a_if
  times the load voltage behind r_if_out, plus lo_if_leak times the quad
  drive as the LO feedthrough.
- Noise is a white voltage at the RF port (en_rf) and a white current at the
  IF port (in_if). The parameter lo_hold holds the quad at +1 or -1 for a
  .noise run.

The model bench (``[[bench]] model``, ``python3 -m aboardmix.model_bench``)
fits the model at its corner from the blocks simulated in place in the whole
mixer, so each block sees its real source, its real load and the bias cell
at the same corner. The .ac and .noise runs hold the quad switched. The
steering is taken from the held gain at 12 hold currents, the LO drive and
the LO feedthrough from a transient with the LO alone, and the limit of the
RF path from two held transients at -16 and -6 dBm. A fourth transient, the
transistor chain at RF 5 GHz, is read only for the comparison. Every fit
runs a fixed number of steps from fixed starting points.

The parameters fitted at each corner in run A are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 16 20 20 20

   * - Parameter
     - Unit
     - tt
     - slow_cold
     - fast_hot
   * - r_rf_in
     - ohm
     - 75.7
     - 79.92
     - 71.46
   * - c_rf_in
     - fF
     - 24.77
     - 34.58
     - 12.41
   * - gm_rf
     - mS
     - 20.36
     - 21.04
     - 20.63
   * - f_rf_highpass
     - GHz
     - 0.138
     - 0.1833
     - 0.1588
   * - f_rf_pole1
     - GHz
     - 30.9
     - 174.8
     - 29.65
   * - f_rf_pole2
     - GHz
     - 30.9
     - 175
     - 29.65
   * - i_rf_max
     - mA
     - 2.013
     - 1.895
     - 2.153
   * - rf_cubic
     -
     - 0.2402
     - 0.3844
     - 0.2143
   * - r_lo_in
     - ohm
     - 84.93
     - 90.84
     - 79.23
   * - c_lo_in
     - fF
     - 0
     - 0
     - 0
   * - a_lo
     - V/V
     - 1.24
     - 1.414
     - 1.117
   * - f_lo_highpass
     - GHz
     - 0.1283
     - 0.1089
     - 0.1536
   * - f_lo_pole
     - GHz
     - 15.58
     - 14.66
     - 16.37
   * - v_lo_max
     - mV
     - 425.8
     - 459.3
     - 406.1
   * - v_switch
     - mV
     - 128.7
     - 147.9
     - 122.4
   * - switch_cubic
     -
     - 0.5385
     - 1.502
     - 0.2763
   * - r_load
     - ohm
     - 602.7
     - 651.9
     - 552.8
   * - c_load
     - fF
     - 494.9
     - 538.1
     - 450.7
   * - a_if
     - V/V
     - 0.6388
     - 0.641
     - 0.6393
   * - r_if_out
     - ohm
     - 57.13
     - 60.05
     - 55.03
   * - lo_if_leak
     - V/V
     - 0.0002344
     - 0.0002474
     - 0.0003523
   * - en_rf
     - nV/rtHz
     - 1.4
     - 1.28
     - 1.474
   * - in_if
     - pA/rtHz
     - 51.21
     - 44.01
     - 56.82


The model departs from the transistors where a parameter cannot follow the
circuit:

- The limit of the RF path is fitted at 5 GHz, so the rf_balun's share of
  the compression is scaled with the RF path's response at other
  frequencies.
- The IF balun is linear, and its input clamp, which conducts above
  RF -10 dBm, is not modelled.
- The LO feedthrough is the nominal figure without mismatch and carries the
  fundamental alone. It is never quoted as the LO-to-IF isolation.
- The model gain runs up to 0.34 dB above the transistors at RF 8 GHz and
  0.15 dB below them at 1 GHz at tt (run F).
- The IIP3 of the model is up to 1.0 dB above the transistors' at tt, and at
  slow_cold its third-order term nearly vanishes, so it gives no IIP3 there
  (section 5.2 and section 6).

9 Verification
--------------

``signoff`` is the sign-off command, and only its last line SIGNOFF PASS is a
sign-off. CI (``.ci/run``) installs what it needs, makes a Python
environment under build/, builds the layouts and the model from source, runs
the pytest suite of the measurement package, and runs ``signoff run`` on the
configurations of the rf_balun, the gilbert_core and the whole mixer.

Four planted faults are [[fault]] entries, each a patch applied to a copy.
They are listed below with the row that catches each and its figure in
run A.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Fault
     - Slip
     - Caught by
   * - quad_lo_swapped
     - LO of one quad pair swapped in the gilbert_core layout script
     - function_tt, -17.9 dB at tt
   * - quad_device_miswired
     - one quad device miswired in the same script
     - LVS of the gilbert_core
   * - if_series_long
     - if_balun series resistor typed at ten times its length
     - model_gain, -3.12 / -1.73 / -3.55 dB, because the model refits from
       the faulty block and model_agreement stays met
   * - lo_balun_unswitched
     - lo_balun wired to vcc instead of its switched rail
     - standby_headroom, 2.30 to 2.54 V

One more patch, rf_balun_middle_tap_missing, leaves out the tap row between
the rf_balun cascode and mirror. It is applied by the pytest suite
(tests/test_layout.py), which requires the layout script to refuse to write
the GDS, because parts of the cascode and mirror N+ Activ then lie more than
20 um from a substrate tie.

9.1 Status
~~~~~~~~~~

Every row of the specification is met at every corner that it names in run
A, with the rf_balun and the gilbert_core simulated from their extracted
layouts, and so are both stretch rows. Of the project's own rows, five stand
open in signoff/pending with their best figures and the attempts made on
each in the failure notes: wake_up (55.8 ns at slow_cold against 50 ns),
wake_headroom_mos (1.536 V at fast_hot on the gilbert_core's sink cascodes,
against 1.3 V), and three sg13_hv rows (3.838 V after en falls, 3.82 V at tt
and 3.81 V at slow_cold too, and at fast_hot 3.767 V on a wake and 3.6004 V
running, against 3.6 V). The sg13_hv devices of the enable cell hold the
whole supply across one pair, so a gate kick past a rail breaks the limit,
and the remedies tried broke the chain's operating point or the locked
start-up row. During a wake at fast_hot the IF CC devices also carry up to
8.0 mA each and stay over the ICMAX of 3.5 mA for about 10 ns, which stands
in signoff/pending.

The following were not run or are not covered:

- Rows that the specification sets at tt alone (input P1dB, supply current
  and the 30 isolation samples) were not run at the other corners.
- The transistors' IIP3 was run at tt alone, at RF 1, 5 and 8 GHz, before
  any power-down was added, and the port and isolation figures marked I
  before the switched rails.
- The LO-port S11 is small-signal with the quad at balance, and the isolation
  figures marked "no mismatch" are nominal.
- At ff with slow passives, 3.6 V, 85 C (runs G and K) the running benches
  and the sleep bench find no operating point from the running-state node
  guesses, and the start-up after a 10 ns ramp takes 50.6 ns. At ss,
  3.6 V, -40 C the sleep run reads 4.559 V across an sg13_hv pair and
  1.301 V across an sg13_lv pair (run G). Each stands in signoff/pending.
- A wake 300 ns after en falls (run N) and supply ramps to 3.6 V at -40 C
  (run M) take HBTs past 1.6 V at slow_cold and at -40 C; no row holds
  them, because the specification holds breakdown at fast_hot.
- LO power other than -5 dBm, ESD and the pads' own parasitics beyond the
  40 fF estimates were not simulated.
- Only the rf_balun and the gilbert_core are drawn. The other blocks, the
  enable cell and the supply switches included, are simulated from their
  schematics with estimated wire capacitance, and the
  matching inductors are an ideal inductance with a series resistor for
  Q = 10 at 5 GHz, because the kit has no inductor model.
