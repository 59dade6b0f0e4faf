aboard-mixer bias start-up, whole chain
* ==============================================================================
* startup.sp   supply ramp from 0 V, settle of the supply current
* ==============================================================================
.include $ROOT/top/aboard_mixer.spice

.param tdelay = 1n
.param tstop  = {tdelay + trise + 300n}
.param tmax   = {max(0.2n, trise/2000)}
.csparam tstop = {tstop}
.csparam tmax  = {tmax}

* No DC value, because ngspice would start the transient from it
Vcc     vcc  0    pwl(0 0 {tdelay} 0 {tdelay + trise} {vdd})
Rrf     rf   0    50
Rlo     lo   0    50
Rif     if   0    50
Ren     vcc  en   1k
Xdut    rf lo if en vcc 0 aboard_mixer

.control
set num_threads=1
set filetype=binary

* every node, for the device stress of the supply ramp
save all i(vcc)
tran 0.1n $&tstop 0 $&tmax
write startup.raw all i(vcc)

.endc
.end
