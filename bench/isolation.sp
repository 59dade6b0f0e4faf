aboard-mixer LO-to-IF isolation, whole chain
* ==============================================================================
* isolation.sp   LO feedthrough at the IF port, RF port terminated
* ==============================================================================
.include $ROOT/top/aboard_mixer.spice
.include $ROOT/bench/ports.spice
.include $ROOT/bench/running.spice
Xdut    rf lo if en vcc 0 aboard_mixer

.param prf   = -200
.param plo   = -5
.param flo   = 5e9
.param fif   = 200e6
.param frf   = {flo + fif}
.option method=gear reltol=1e-4

.control
set num_threads=1
set filetype=binary
save v(if) v(los)
tran 1p 20n 0 2p
write isolation.raw v(if) v(los)
.endc
.end
