aboard-mixer breakdown headroom, whole chain
* ==============================================================================
* headroom.sp   largest HBT VCE at RF -18 dBm with the LO running
* ==============================================================================
.include $ROOT/top/aboard_mixer.spice
.include $ROOT/bench/ports.spice
.include $ROOT/bench/running.spice
Xdut    rf lo if en vcc 0 aboard_mixer

.param prf   = -18
.param plo   = -5
.param fif   = 200e6
.param flo   = {frf - fif}

* The RF level is restated here so that a run can set prf as a condition
* (--at prf=0). Rows that leave it alone run at -18 dBm.
.param rf_emf = {2*sqrt(2*50*1m*pwr(10,prf/10))}
.option method=gear reltol=1e-4

.control
set num_threads=1
set filetype=binary
tran 1p 20n 0 2p
write headroom.raw all
.endc
.end
