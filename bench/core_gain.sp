aboard-mixer Gilbert core conversion gain inside the whole chain
* ==============================================================================
* core_gain.sp   Gilbert core gain, RF pair inputs to core outputs
* ==============================================================================
.include $ROOT/top/aboard_mixer.spice
.include $ROOT/bench/ports.spice
.include $ROOT/bench/running.spice
Xdut    rf lo if en vcc 0 aboard_mixer
.include $ROOT/cells/rf_match.spice
.include $ROOT/cells/rf_balun.spice
.include $ROOT/cells/lo_match.spice
.include $ROOT/cells/lo_balun.spice
.include $ROOT/cells/if_balun.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/enable.spice
.include $ROOT/cells/supply_switch.spice

.param prf   = -30
.param plo   = -5
.param fif   = 200e6
.param flo   = {frf - fif}
.option method=gear reltol=1e-4

.control
set num_threads=1
set filetype=binary
save v(xdut.rf_p) v(xdut.rf_n) v(xdut.if_p) v(xdut.if_n)
tran 1p 20n 0 2p
write core_gain.raw v(xdut.rf_p) v(xdut.rf_n) v(xdut.if_p) v(xdut.if_n)
.endc
.end
