rf_front_ac: rf_match and rf_balun, S11, gain and noise
* ==============================================================================
* rf_front_ac.sp   RF input S11, balun gain and noise figure
* ==============================================================================
* The corner is set by the corners/ include below (tt, slow_cold, fast_hot).
* The 50 ohm source resistor is noiseless and its 290 K noise is added back
* in the arithmetic, because .temp moves with the corner.

.include corners/tt.spice
.include bias_standin.spice
.include ../../cells/rf_match.spice
.include ../../cells/rf_balun.spice

* ------------------------------------------------------------------------------
* Supply, bias, source
* ------------------------------------------------------------------------------
Vcc       vcc  0    {vdd}
Vprobe    vcc  vccb 0
Xbias     vgt  vgc  vbrf vblo vbp vbce vcc 0 bias_standin
Vsrc      emf  0    dc 0 ac 1
Rsrc      emf  pad  50 noisy=0
Cpad      pad  0    40f

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Xmatch    pad  in   0    rf_match
Xbalun    in   outp outn vbrf vgt vgc vccb 0 rf_balun

* ------------------------------------------------------------------------------
* Gilbert RF pair stand-in
* ------------------------------------------------------------------------------
Bcoll     coll 0    V = v(vbp)
Ccp       outp bp   2p
Ccn       outn bn   2p
Rbp       vbp  bp   2k
Rbn       vbp  bn   2k
Xgp1      coll bp   ep   0 npn13G2
Xgp2      coll bp   ep   0 npn13G2
Xgp3      coll bp   ep   0 npn13G2
Xgp4      coll bp   ep   0 npn13G2
Xgn1      coll bn   en   0 npn13G2
Xgn2      coll bn   en   0 npn13G2
Xgn3      coll bn   en   0 npn13G2
Xgn4      coll bn   en   0 npn13G2
Isp       ep   0    2m
Isn       en   0    2m
Rdeg      ep   en   200

.option method=gear reltol=1e-4
.save v(emf) v(pad) v(in) v(outp) v(outn) v(vcc) v(vbrf) i(Vprobe)
+ v(xbalun.e1a) v(xbalun.e2a) v(xbalun.tail) v(xbalun.cd) v(xbalun.cs)

.control
set num_threads=1

* operating point
op
echo "dc levels"
print v(outp)-v(vcc) v(outn)-v(vcc)
print v(in)-v(outn) v(vbrf)-v(outp)
print v(outn)-v(xbalun.e1a) v(outp)-v(xbalun.e2a)
print v(xbalun.tail) v(xbalun.cd)-v(xbalun.cs) v(xbalun.cs)
print i(Vprobe)

* S11 and gain
ac dec 20 0.5e9 12e9
let zin = v(pad)/(v(emf)-v(pad))*50
let s11_db = db((zin-50)/(zin+50))
let gain_node = db((v(outp)-v(outn))/v(in))
let gain_emf = db((v(outp)-v(outn))/v(emf))
let common_ratio = db((v(outp)+v(outn))/2/(v(outp)-v(outn)))
meas ac s11_max max s11_db from=1e9 to=8e9
meas ac s11_1g find s11_db at=1e9
meas ac s11_8g find s11_db at=8e9
meas ac gain_node_1g find gain_node at=1e9
meas ac gain_node_5g find gain_node at=5e9
meas ac gain_node_8g find gain_node at=8e9
meas ac gain_node_max max gain_node from=1e9 to=8e9
meas ac gain_node_min min gain_node from=1e9 to=8e9
meas ac gain_emf_1g find gain_emf at=1e9
meas ac gain_emf_5g find gain_emf at=5e9
meas ac gain_emf_8g find gain_emf at=8e9
meas ac common_ratio_5g find common_ratio at=5e9

* noise figure at 5 GHz, source at 290 K
save onoise_spectrum inoise_spectrum
noise v(outp,outn) Vsrc lin 1 5e9 5e9
let noise_factor = 1 + inoise_spectrum^2/(4*1.380649e-23*290*50)
let nf_db = 10*log10(noise_factor)
print nf_db
.endc
.end
