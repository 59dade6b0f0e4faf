aboard-mixer input compression, whole chain
* ==============================================================================
* compression.sp   single-tone power sweep at RF 5 GHz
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
.option method=gear reltol=1e-4

.control
set num_threads=1
set filetype=binary
save v(if) v(rfs)

* eight levels, dBm
foreach level -30 -22 -19 -17 -15 -13 -11 -9
  let emf = 2 * sqrt(2 * 50 * 1m * 10^($level / 10))
  alter @vrf[sin] = [ 0 $&emf $&frf ]
  tran 1p 20n 0 2p
  write compression_$level v(if) v(rfs)
end
.endc
.end
