aboard-mixer two-tone intermodulation, whole chain
* ==============================================================================
* two_tone.sp   two RF tones, IF products and IM3
* ==============================================================================
.include $ROOT/top/aboard_mixer.spice

.param prf    = -30
.param plo    = -5
.param fif    = 200e6
.param flo    = {frf - fif}

* The tones are 50 MHz apart. At 100 MHz the IM3 products (100 and 400 MHz)
* would fall on the difference and the second harmonic of the IF tones.
.param fsep   = 50e6

* The EMFs are set after prf, so that a run can set prf as a condition.
.param rf_emf = {2*sqrt(2*50*1m*pwr(10,prf/10))}
.param lo_emf = {2*sqrt(2*50*1m*pwr(10,plo/10))}
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------
* The RF sources are in series behind one 50 ohm resistor, so each tone sees
* a real 50 ohm source and offers prf of available power.
Vcc     vcc  0    {vdd}
Vrf1    rfs  rf2  dc 0 sin(0 {rf_emf} {frf})
Vrf2    rf2  0    dc 0 sin(0 {rf_emf} {frf + fsep})
Rrf     rfs  rf   50 noisy=0
Vlo     los  0    dc 0 sin(0 {lo_emf} {flo})
Rlo     los  lo   50 noisy=0
Rif     if   0    50 noisy=0
Ren     vcc  en   1k noisy=0
Xdut    rf lo if en vcc 0 aboard_mixer

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------
* 30 ns of settling, then the 40 ns window of aboardmix.two_tone
.control
set num_threads=1
set filetype=binary
save v(if) v(rfs)
tran 1p 70n 0 2p
write two_tone.raw v(if) v(rfs)
.endc
.end
