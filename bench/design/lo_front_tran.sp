lo_front_tran: lo_match and lo_balun driving the quad, LO at -5 dBm
* ==============================================================================
* lo_front_tran.sp   LO balun drive, balance and headroom
* ==============================================================================
* The corner is set by the corners/ include below (tt, slow_cold, fast_hot).
* Each LO frequency is run for 15 ns, and the last 10 ns (a whole number of
* periods on the 200 MHz grid) are resolved at the LO frequency.

.include corners/tt.spice
.include bias_standin.spice
.include ../../cells/lo_match.spice
.include ../../cells/lo_balun.spice

* ------------------------------------------------------------------------------
* Supply, bias, source
* ------------------------------------------------------------------------------
* -5 dBm available from 50 ohm is 356 mV of EMF amplitude
Vcc       vcc  0    {vdd}
Vprobe    vcc  vccb 0
Xbias     vgt  vgc  vbrf vblo vbp vbce vcc 0 bias_standin
Vsrc      emf  0    dc 0 sin(0 356m 0.8e9)
Rsrc      emf  pad  50
Cpad      pad  0    40f

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Xmatch    pad  in   0    lo_match
Xbalun    in   outp outn vblo vgt vgc vccb 0 lo_balun

* ------------------------------------------------------------------------------
* Quad stand-in, 0.5 mA a device
* ------------------------------------------------------------------------------
Bqc       qc   0    V = v(vcc) - 0.6
Xqp1      qc   outp qep  0 npn13G2
Xqp2      qc   outp qep  0 npn13G2
Xqp3      qc   outp qep  0 npn13G2
Xqp4      qc   outp qep  0 npn13G2
Xqn1      qc   outn qen  0 npn13G2
Xqn2      qc   outn qen  0 npn13G2
Xqn3      qc   outn qen  0 npn13G2
Xqn4      qc   outn qen  0 npn13G2
Iqp       qep  0    2m
Iqn       qen  0    2m

.option method=gear reltol=1e-4 noinit
.save v(vcc) v(in) v(outp) v(outn) v(vblo) v(xbalun.tap) v(xbalun.tail)
+ v(xbalun.e1a) v(xbalun.e2a) v(xbalun.cd) v(xbalun.cs) i(Vprobe)

.control
set num_threads=1

* operating point
op
echo "dc levels"
print v(outp)-v(vcc) v(outn)-v(vcc)
print v(xbalun.tap)-v(outn) v(vblo)-v(outp)
print v(outn)-v(xbalun.e1a) v(outp)-v(xbalun.e2a)
print v(xbalun.tail) v(xbalun.cd)-v(xbalun.cs) v(xbalun.cs)
print i(Vprobe)

foreach freq 0.8e9 4.8e9 7.8e9 9.8e9
  alter @vsrc[sin] = [ 0 356m $freq ]
  tran 1p 15n 0
  echo "lo frequency $freq"

  * headroom
  let vce_q1 = v(outn)-v(xbalun.e1a)
  let vce_q2 = v(outp)-v(xbalun.e2a)
  let vbc_q1 = v(xbalun.tap)-v(outn)
  let vbc_q2 = v(vblo)-v(outp)
  let vds_casc = v(xbalun.cd)-v(xbalun.cs)
  meas tran vce_q1_max max vce_q1 from=5n to=15n
  meas tran vce_q2_max max vce_q2 from=5n to=15n
  meas tran vbc_q1_max max vbc_q1 from=5n to=15n
  meas tran vbc_q2_max max vbc_q2 from=5n to=15n
  meas tran vds_casc_max max vds_casc from=5n to=15n
  meas tran tap_pp pp v(xbalun.tap) from=5n to=15n
  meas tran outn_pp pp v(outn) from=5n to=15n

  * LO fundamental over the last 10 ns
  linearize v(outp) v(outn)
  let last = length(time) - 2
  let first = floor(5n/(time[1]-time[0]))
  let window = time[first,last]
  let cosine = cos(2*pi*$freq*window)
  let sine = sin(2*pi*$freq*window)
  let wave_p = v(outp)[first,last]
  let wave_n = v(outn)[first,last]
  let phasor_p = 2*mean(wave_p*cosine) - j(2*mean(wave_p*sine))
  let phasor_n = 2*mean(wave_n*cosine) - j(2*mean(wave_n*sine))
  let side_p = mag(phasor_p)
  let side_n = mag(phasor_n)
  let differential = mag(phasor_p-phasor_n)
  let common = mag(phasor_p+phasor_n)/2
  let imbalance_db = db(side_p/side_n)
  let phase_error = ph(-phasor_p/phasor_n)*180/pi
  print side_p side_n differential common imbalance_db phase_error
  setplot tran1
  destroy all
end
.endc
.end
