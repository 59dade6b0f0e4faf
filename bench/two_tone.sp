aboard-mixer two-tone intermodulation, whole chain
* ==============================================================================
* two_tone.sp   two RF tones, IF products and IM3
* ==============================================================================
.include $ROOT/top/aboard_mixer.spice
.include $ROOT/bench/ports.spice
.include $ROOT/bench/running.spice
Xdut    rf lo if en vcc 0 aboard_mixer

.param prf    = -30
.param plo    = -5
.param fif    = 200e6
.param flo    = {frf - fif}

* The EMFs are set after prf, so that a run can set prf as a condition. The
* two RF sources are in series behind one 50 ohm resistor, so each tone sees a
* real 50 ohm source and offers prf of available power.
.param rf_emf  = {2*sqrt(2*50*1m*pwr(10,prf/10))}
.param rf2_emf = {rf_emf}
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------
* 30 ns of settling, then the 40 ns window of aboardmix.two_tone
.control
set num_threads=1
set filetype=binary
save v(if) v(rfs)
tran 1p 70n 0 2p
write two_tone.raw v(if) v(rfs)
.endc
.end
