bias_startup   supply ramps of 10 ns and 10 us into the bias cell
* ==============================================================================
* bias_startup.sp   start-up time of the bias cell after a supply ramp
* ==============================================================================

.include corners/tt.spice
.include ../../cells/bias.spice
.include bias_load.spice

.option method=gear reltol=1e-4

.param trise=10n tzero=0
Vcc   vcc 0 pwl(0 0 {tzero} 0 {tzero+trise} {vdd})
Ren   vcc en 1k
Xbias vgt vgc vbrf vblo vbp vbce en vcc 0 bias
Xload vgt vgc vbrf vblo vbp vbce vcc 0 bias_load

.save v(vcc) i(vcc) i(v.xload.vlow) v(xbias.start) v(vgt)

.control
set num_threads=1

* Three ramps: 10 ns, 10 us, and 10 ns after 1 us at 0 V. The final value is
* the average of the last 100 ns, and the settle time runs from the end of the
* ramp to the last sample that is 2 % or more off. A final state below 2 mA or
* a tail below 80 uA is the zero-current state and is flagged by running = 0.
foreach case 1 2 3
  if $case = 1
    alterparam trise=10n
    alterparam tzero=0
    reset
    tran 0.05n 2u 0 0.1n uic
    let tend = 10n
  end
  if $case = 2
    alterparam trise=10u
    alterparam tzero=0
    reset
    tran 0.2n 12u 0 1n uic
    let tend = 10u
  end
  if $case = 3
    alterparam trise=10n
    alterparam tzero=1u
    reset
    tran 0.05n 3u 0 0.1n uic
    let tend = 1.01u
  end

  let idd   = -i(vcc)
  let itail = -i(v.xload.vlow)
  let tstop = time[length(time)-1]
  let tfrom = tstop - 100n
  meas tran idd_final   avg idd   from=$&tfrom to=$&tstop
  meas tran tail_final  avg itail from=$&tfrom to=$&tstop
  let off    = abs(idd - idd_final) ge 0.02*idd_final
  let late   = vecmax(time*off) - tend
  let settle = abs(late*(late gt 0))
  let offt   = abs(itail - tail_final) ge 0.02*tail_final
  let latet  = vecmax(time*offt) - tend
  let tailst = abs(latet*(latet gt 0))
  let running = (idd_final gt 2m)*(tail_final gt 80u)
  echo "case $case: ramp end $&tend s"
  print idd_final*1e3 tail_final*1e6 settle*1e9 tailst*1e9 running
end
.endc
.end
