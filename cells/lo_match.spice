* ==============================================================================
* lo_match.spice   LO input match, DC block and series inductor
* ==============================================================================

.subckt lo_match pad out vss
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
* The kit has no inductor model, so the loss is a series resistor. More than
* 0.5 nH rolls off the drive at the base tap above 5 GHz.
Lser      mid  lr   {lser}
Rser      lr   out  {6.2832 * 5e9 * lser / 10}   ; 1.57 ohm, Q = 10 at 5 GHz
.ends lo_match
