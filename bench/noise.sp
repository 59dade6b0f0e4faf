aboard-mixer noise figure estimate, whole chain
* ==============================================================================
* noise.sp   DSB noise figure estimate, quad held switched
* ==============================================================================
.include $ROOT/top/aboard_mixer.spice
.include $ROOT/bench/ports.spice
.include $ROOT/bench/running.spice
Xdut    rf lo if en vcc 0 aboard_mixer

.param prf   = -30
.param plo   = -5
.param frf   = 5e9
.param fif   = 200e6
.param flo   = {frf - fif}
.csparam frf = {frf}
.csparam flo = {flo}
.csparam fif = {fif}
.param rf_ac = 1
.option method=gear reltol=1e-4

* Quad hold. The LO pad is DC-blocked, so a DC current is driven into the
* lo_balun input node and returned from its base level. An ideal current
* source is noiseless and off during the transient.
Ihold   xdut.vblo  xdut.lo_in  dc 0

.control
set num_threads=1
set filetype=binary

* conversion gain, LO running
save v(if) v(rfs)
tran 1p 20n 0 2p
write noise_gain.raw v(if) v(rfs)

* quad held switched, LO source still
alter @vlo[sin] = [ 0 0 $&flo ]
alter ihold dc = 12m
save all
op
let lo_hold_v = v(xdut.lo_p) - v(xdut.lo_n)
print lo_hold_v
ac lin 1 $&frf $&frf
write noise_ac.raw v(xdut.if_p) v(xdut.if_n)
noise v(xdut.if_p, xdut.if_n) vrf lin 1 $&frf $&frf 1
write noise_rf.raw all
noise v(if) vrf lin 1 $&fif $&fif 1
write noise_if.raw all
.endc
.end
