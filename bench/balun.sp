aboard-mixer rf_balun differential gain, whole chain
* ==============================================================================
* balun.sp   rf_balun differential output over the RF source EMF
* ==============================================================================
* The rf_balun is the cell under test. The other blocks are included as
* schematics, so that the bias cell sets its tail at every corner.
.include $ROOT/top/aboard_mixer.spice
.include $ROOT/bench/ports.spice
.include $ROOT/bench/running.spice
Xdut    rf lo if en vcc 0 aboard_mixer
.include $ROOT/cells/rf_match.spice
.include $ROOT/cells/lo_match.spice
.include $ROOT/cells/lo_balun.spice
.include $ROOT/cells/gilbert_core.spice
.include $ROOT/cells/if_balun.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/enable.spice
.include $ROOT/cells/supply_switch.spice

.param prf   = -200
.param plo   = -200
.param frf   = 5e9
.param fif   = 200e6
.param flo   = {frf - fif}
.csparam frf = {frf}
.param rf_ac = 1

.control
set num_threads=1
save v(rfs) v(xdut.rf_p) v(xdut.rf_n)
ac lin 1 $&frf $&frf
let balun_gain_db = db(v(xdut.rf_p) - v(xdut.rf_n)) - db(v(rfs))
echo "balun_gain_db = $&balun_gain_db   (dB, rf_p - rf_n over the source EMF, RF 5 GHz)"
.endc
.end
