* ==============================================================================
* rf_match.spice   RF input match, DC block and series inductor
* ==============================================================================

.subckt rf_match pad out vss
.param lser = 0.5n

* ------------------------------------------------------------------------------
* DC block, 25 pF
* ------------------------------------------------------------------------------
Xblk1     pad  mid  cap_cmim w=75u l=75u
Xblk2     pad  mid  cap_cmim w=75u l=75u
Xblk3     pad  mid  cap_cmim w=75u l=75u

* ------------------------------------------------------------------------------
* Series inductor, Q = 10 at 5 GHz
* ------------------------------------------------------------------------------
* The kit has no inductor model, so the loss is a series resistor. 0.5 nH
* cancels part of the balun input capacitance near 8 GHz, and more inductance
* costs S11 at the top of the band.
Lser      mid  lr   {lser}
Rser      lr   out  {6.2832 * 5e9 * lser / 10}   ; 1.57 ohm, Q = 10 at 5 GHz
.ends rf_match
