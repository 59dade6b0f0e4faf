aboard-mixer supply current, whole chain
* ==============================================================================
* current.sp   mean supply current with the LO running
* ==============================================================================
.include $ROOT/top/aboard_mixer.spice
.include $ROOT/bench/ports.spice
.include $ROOT/bench/running.spice
Xdut    rf lo if en vcc 0 aboard_mixer

.param prf   = -200
.param plo   = -5
.param frf   = 5e9
.param fif   = 200e6
.param flo   = {frf - fif}
.option method=gear reltol=1e-4

.control
set num_threads=1
save i(vcc)
tran 1p 20n 0 2p
meas tran supply avg i(vcc) from=10n to=20n
let idd_ma = -1000 * supply
print idd_ma
.endc
.end
