* ==============================================================================
* lo_match.spice   LO input match, DC block and series inductor
* ==============================================================================

.subckt lo_match pad out vss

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
Lser      mid  lr   0.5n
Rser      lr   out  0.157
.ends lo_match
