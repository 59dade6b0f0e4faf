aboard-mixer power-down entry while running, whole chain
* ==============================================================================
* sleep.sp   en taken low while the mixer runs
* ==============================================================================
.include $ROOT/top/aboard_mixer.spice
.include $ROOT/bench/running.spice

.param tsleep = 20e-9
.param tedge  = 1n
.param enlow  = 0.3
.param tstop  = {tsleep + 1u}
.csparam tstop = {tstop}

Vcc     vcc  0    {vdd}
Ven     ens  0    pwl(0 {vdd} {tsleep} {vdd} {tsleep + tedge} {enlow})
Ren     ens  en   1k
Rrf     rf   0    50
Rlo     lo   0    50
Rif     if   0    50
Xdut    rf lo if en vcc 0 aboard_mixer
.option method=gear reltol=1e-4

.control
set num_threads=1
set filetype=binary
save all i(vcc)
tran 0.1n $&tstop 0 1n
write sleep.raw all i(vcc)
.endc
.end
