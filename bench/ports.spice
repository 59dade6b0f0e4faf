* ==============================================================================
* ports.spice   supply, 50 ohm sources and IF load
* ==============================================================================
* The source and load resistors are noiseless, so .noise sees the mixer alone.

.param rf_emf = {2*sqrt(2*50*1m*pwr(10, prf/10))}
.param lo_emf = {2*sqrt(2*50*1m*pwr(10, plo/10))}

Vcc     vcc  0    {vdd}
Vrf     rfs  0    dc 0 ac {rf_ac} sin(0 {rf_emf} {frf})
Rrf     rfs  rf   50 noisy=0
Vlo     los  0    dc 0 sin(0 {lo_emf} {flo})
Rlo     los  lo   50 noisy=0
Rif     if   0    50 noisy=0
Ren     vcc  en   1k noisy=0
Xdut    rf lo if en vcc 0 aboard_mixer
