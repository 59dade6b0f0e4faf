lo_front_ac: lo_match and lo_balun, small-signal balance and S11
* ==============================================================================
* lo_front_ac.sp   LO balun small-signal gain, balance and S11
* ==============================================================================
* The corner is set by the corners/ include below (tt, slow_cold, fast_hot).

.include corners/tt.spice
.include bias_standin.spice
.include ../../cells/lo_match.spice
.include ../../cells/lo_balun.spice

* ------------------------------------------------------------------------------
* Supply, bias, source
* ------------------------------------------------------------------------------
Vcc       vcc  0    {vdd}
Vprobe    vcc  vccb 0
Xbias     vgt  vgc  vbrf vblo vbp vbce vcc 0 bias_standin
Vsrc      emf  0    dc 0 ac 1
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

.option method=gear reltol=1e-4
.save v(emf) v(pad) v(xbalun.tap) v(outp) v(outn)

.control
set num_threads=1
ac dec 20 0.5e9 12e9
let zin = v(pad)/(v(emf)-v(pad))*50
let s11_db = db((zin-50)/(zin+50))
let gain_tap = db(v(xbalun.tap)/v(emf))
let gain_diff = db((v(outp)-v(outn))/v(emf))
let imbalance_db = db(v(outp)/v(outn))
let phase_error = ph(-v(outp)/v(outn))*180/pi
let common_ratio = db((v(outp)+v(outn))/(v(outp)-v(outn)))
meas ac s11_max max s11_db from=0.8e9 to=9.8e9
foreach freq 0.8e9 4.8e9 9.8e9
  echo "lo frequency $freq"
  meas ac gain_tap_at find gain_tap at=$freq
  meas ac gain_diff_at find gain_diff at=$freq
  meas ac imbalance_at find imbalance_db at=$freq
  meas ac phase_error_at find phase_error at=$freq
  meas ac common_ratio_at find common_ratio at=$freq
end
.endc
.end
