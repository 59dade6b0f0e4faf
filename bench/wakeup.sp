aboard-mixer wake-up from power-down, whole chain
* ==============================================================================
* wakeup.sp   en stepped from 0 to 0.9 V after a supply ramp or a sleep
* ==============================================================================
.include $ROOT/top/aboard_mixer.spice

.param tramp  = 10n
.param twake  = 1e-6
.param tsleep = 0
.param tedge  = 1n
.param enhigh = 0.9
.param tstop  = {twake + 300n}
.param tsave  = {twake - 20n}
.csparam tstop = {tstop}
.csparam tsave = {tsave}

* No DC values, because ngspice would start the transient from them
Vcc     vcc  0    pwl(0 0 1n 0 {1n + tramp} {vdd})
* tsleep = 0 leaves en low from the start. Otherwise en is high from the start
* and low for tsleep before the wake, so the mixer starts running and sleeps.
.param enfirst = {tsleep > 0 ? enhigh : 0}
.param tdown   = {tsleep > 0 ? twake - tsleep : twake / 2}
Ven     ens  0    pwl(0 {enfirst} {tdown} {enfirst} {tdown + tedge} 0 {twake} 0 {twake + tedge} {enhigh})
Ren     ens  en   1k
Rrf     rf   0    50
Rlo     lo   0    50
Rif     if   0    50
Xdut    rf lo if en vcc 0 aboard_mixer

.control
set num_threads=1
set filetype=binary

* every node from shortly before the edge, for the device stress of the wake-up
save all i(vcc)
tran 0.1n $&tstop $&tsave 1n
write wakeup.raw all i(vcc)
.endc
.end
