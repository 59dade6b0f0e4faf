* ==============================================================================
* ports.spice   supply, 50 ohm sources, IF load and en
* ==============================================================================
* The source and load resistors are noiseless, so .noise sees the mixer alone.
* A second RF tone (rf2_emf, fsep above frf) is off unless a deck sets it, and
* so is the AC drive of each source.

.param rf_emf  = {2*sqrt(2*50*1m*pwr(10, prf/10))}
.param lo_emf  = {2*sqrt(2*50*1m*pwr(10, plo/10))}
.param rf2_emf = 0
* Two tones 50 MHz apart put their IM3 products clear of the IF tones'
* difference and second harmonic, where a 100 MHz spacing would place them.
.param fsep    = 50e6
.param rf_ac   = 0
.param lo_ac   = 0

Vcc     vcc  0    {vdd}
Vrf     rfs  rf2  dc 0 ac {rf_ac} sin(0 {rf_emf} {frf})
Vrf2    rf2  0    dc 0 sin(0 {rf2_emf} {frf + fsep})
Rrf     rfs  rf   50 noisy=0
Vlo     los  0    dc 0 ac {lo_ac} sin(0 {lo_emf} {flo})
Rlo     los  lo   50 noisy=0
Rif     if   0    50 noisy=0
Ren     vcc  en   1k noisy=0

* The enable cell is bistable and the rails sit behind its headers, so the
* operating point is guided to the running state.
.nodeset v(xdut.xenable.eng)={vdd} v(xdut.xenable.x)=0 v(xdut.xenable.y)={vdd} v(xdut.xenable.z)=0
+ v(xdut.xenable.zr)={vdd} v(xdut.xenable.run)={vdd} v(xdut.xenable.disb)={vdd} v(xdut.xenable.nb)={vdd}
+ v(xdut.xenable.u)=0 v(xdut.xenable.ur)=0 v(xdut.xenable.nbd)={vdd} v(xdut.xenable.nc)={vdd}
+ v(xdut.xenable.bn1)=0
+ v(xdut.xenable.bn2)=0 v(xdut.xenable.cn1)=0 v(xdut.xenable.cn2)=0
+ v(xdut.hdrb)=0 v(xdut.hdrc)=0 v(xdut.dis)=0
+ v(xdut.vcc_bias)={vdd} v(xdut.vcc_rf)={vdd} v(xdut.vcc_lo)={vdd} v(xdut.vcc_core)={vdd} v(xdut.vcc_if)={vdd}
