rf_front_tran: rf_balun headroom at RF -18 dBm, 1 and 8 GHz
* ==============================================================================
* rf_front_tran.sp   RF balun peak VCE and VBC at -18 dBm
* ==============================================================================
* The corner is set by the corners/ include below (tt, slow_cold, fast_hot).

.include corners/tt.spice
.include bias_standin.spice
.include ../../cells/rf_match.spice
.include ../../cells/rf_balun.spice

* ------------------------------------------------------------------------------
* Supply, bias, source
* ------------------------------------------------------------------------------
* -18 dBm available from 50 ohm is 79.6 mV of EMF amplitude
Vcc       vcc  0    {vdd}
Vprobe    vcc  vccb 0
Xbias     vgt  vgc  vbrf vblo vbp vbce vcc 0 bias_standin
Vsrc      emf  0    dc 0 sin(0 79.6m 1e9)
Rsrc      emf  pad  50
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

.option method=gear reltol=1e-4 noinit
.save v(in) v(outp) v(outn) v(vbrf) v(xbalun.tail)
+ v(xbalun.e1a) v(xbalun.e1h) v(xbalun.e2a) v(xbalun.e2h) v(xbalun.cd) v(xbalun.cs)

.control
set num_threads=1
foreach freq 1e9 8e9
  alter @vsrc[sin] = [ 0 79.6m $freq ]
  tran 2p 12n 0
  echo "rf frequency $freq"
  let vce_q1a = v(outn)-v(xbalun.e1a)
  let vce_q2a = v(outp)-v(xbalun.e2a)
  let vce_q1h = v(outn)-v(xbalun.e1h)
  let vce_q2h = v(outp)-v(xbalun.e2h)
  let vbc_q1 = v(in)-v(outn)
  let vbc_q2 = v(vbrf)-v(outp)
  let vds_casc = v(xbalun.cd)-v(xbalun.cs)
  let vout = v(outp)-v(outn)
  meas tran vce_q1a_max max vce_q1a from=2n to=12n
  meas tran vce_q2a_max max vce_q2a from=2n to=12n
  meas tran vce_q1h_max max vce_q1h from=2n to=12n
  meas tran vce_q2h_max max vce_q2h from=2n to=12n
  meas tran vbc_q1_max max vbc_q1 from=2n to=12n
  meas tran vbc_q2_max max vbc_q2 from=2n to=12n
  meas tran vds_casc_max max vds_casc from=2n to=12n
  meas tran vout_pp pp vout from=2n to=12n
  meas tran vin_pp pp v(in) from=2n to=12n
end
.endc
.end
