aboard-mixer wake-up from power-down, whole chain
* ==============================================================================
* wakeup.sp   en stepped from 0 to 0.9 V after a supply ramp
* ==============================================================================
.include $ROOT/top/aboard_mixer.spice

.param tramp  = 10n
.param twake  = 1e-6
.param tedge  = 1n
.param enhigh = 0.9
.param tstop  = {twake + 300n}
.csparam tstop = {tstop}

* No DC values, because ngspice would start the transient from them
Vcc     vcc  0    pwl(0 0 1n 0 {1n + tramp} {vdd})
Ven     ens  0    pwl(0 0 {twake} 0 {twake + tedge} {enhigh})
Ren     ens  en   1k
Rrf     rf   0    50
Rlo     lo   0    50
Rif     if   0    50
Xdut    rf lo if en vcc 0 aboard_mixer

.control
set num_threads=1
set filetype=binary
save i(vcc) v(en) xdut.vgt xdut.vgc xdut.vbrf xdut.vblo xdut.vbp xdut.vbce
tran 0.1n $&tstop 0 1n
write wakeup.raw i(vcc) v(en) xdut.vgt xdut.vgc xdut.vbrf xdut.vblo xdut.vbp xdut.vbce
.endc
.end
