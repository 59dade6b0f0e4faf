aboard-mixer RF-port reflection, whole chain
* ==============================================================================
* s11.sp   RF-port S11 from .ac, LO port terminated
* ==============================================================================
.include $ROOT/top/aboard_mixer.spice
.include $ROOT/bench/ports.spice
.include $ROOT/bench/running.spice
Xdut    rf lo if en vcc 0 aboard_mixer

.param prf   = -200
.param plo   = -200
.param frf   = 5e9
.param fif   = 200e6
.param flo   = {frf - fif}
.param rf_ac = 1

.control
set num_threads=1
set filetype=binary
save v(rf) v(rfs)
ac lin 96 0.5e9 10e9
write s11.raw v(rf) v(rfs)
.endc
.end
