aboard-mixer conversion gain, whole chain
* ==============================================================================
* conversion.sp   conversion gain from an FFT of the IF
* ==============================================================================
.include $ROOT/top/aboard_mixer.spice
.include $ROOT/bench/ports.spice
.include $ROOT/bench/running.spice
Xdut    rf lo if en vcc 0 aboard_mixer

.param prf   = -30
.param plo   = -5
.param fif   = 200e6
.param flo   = {frf - fif}
.option method=gear reltol=1e-4

.control
set num_threads=1
set filetype=binary
save v(if) v(rfs) v(los)
tran 1p 20n 0 2p
write conversion.raw v(if) v(rfs) v(los)
.endc
.end
