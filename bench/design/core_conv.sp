core_conv: Gilbert cell and IF balun conversion gain, compression and headroom
* ==============================================================================
* core_conv.sp   conversion gain, compression, peak VCE
* ==============================================================================
.include corners/tt.spice
.include bias_standin.spice
.include ../../cells/gilbert_core.spice
.include ../../cells/if_balun.spice
.option method=gear reltol=1e-4

.param frf=5e9
.param flo={frf-200e6}
.param arf=0.02
.param alo=0.3

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vvcc    vcc   0     {vdd}
Vgil    vcc   vccg  0
Vifb    vcc   vcci  0
Xbias   vgt   vgc   vbrf  vblo  vbp   vbce  vcc   0     bias_standin

* ------------------------------------------------------------------------------
* Balanced LO, 100 ohm a side
* ------------------------------------------------------------------------------
Vlop    lsp   0     dc {vdd-0.70} sin({vdd-0.70} {alo} {flo})
Vlon    lsn   0     dc {vdd-0.70} sin({vdd-0.70} {-alo} {flo})
Rlop    lsp   lop   100
Rlon    lsn   lon   100

* ------------------------------------------------------------------------------
* Differential RF, 60 ohm a side
* ------------------------------------------------------------------------------
Vrfp    rsp   0     dc 0 sin(0 {arf/2} {frf})
Vrfn    rsn   0     dc 0 sin(0 {-arf/2} {frf})
Rrfp    rsp   rfp   60
Rrfn    rsn   rfn   60

* ------------------------------------------------------------------------------
* Device under test, 50 ohm IF load
* ------------------------------------------------------------------------------
Xgil    rfp   rfn   lop   lon   outp  outn  vbp   vgt   vgc   vccg  0  gilbert_core
Xifb    outp  outn  ifo   vbce  vgt   vgc   vcci  0     if_balun
Rload   ifo   0     50

.save v(rfp) v(rfn) v(ifo) v(lop) v(lon) v(outp) v(outn) v(xifb.node)
+ v(xgil.cp) v(xgil.cn) v(xgil.ep) v(xgil.en) v(xgil.bp) v(xgil.bn)
+ v(xifb.ccol) v(xifb.cee) v(xifb.ceb) i(vgil) i(vifb)

.control
set num_threads=1
let tsettle = 10n
let fif     = 200e6

* small signal and 0.22 V peak differential at the pins
foreach f 5e9 1e9 8e9
  foreach a 0.02 0.225
    alterparam frf = $f
    alterparam arf = $a
    reset
    tran 4p 20n 10n 4p
    linearize
    let t   = time - tsettle
    let wrf = 2*pi*$f
    let wif = 2*pi*fif

*   single-bin DFT over whole periods
    let vin  = v(rfp) - v(rfn)
    let vdif = v(outp) - v(outn)
    let node = v(xifb.node) - mean(v(xifb.node))
    let ain  = sqrt((2*mean(vin*cos(wrf*t)))^2 + (2*mean(vin*sin(wrf*t)))^2)
    let adif = sqrt((2*mean(vdif*cos(wif*t)))^2 + (2*mean(vdif*sin(wif*t)))^2)
    let anode = sqrt((2*mean(node*cos(wif*t)))^2 + (2*mean(node*sin(wif*t)))^2)
    let aout = sqrt((2*mean(v(ifo)*cos(wif*t)))^2 + (2*mean(v(ifo)*sin(wif*t)))^2)
    let gain         = 20*log10(aout/ain)
    let gain_gilbert = 20*log10(adif/ain)
    let gain_balun   = 20*log10(aout/adif)

*   peak VCE and forward VBC of every HBT group
    let vce_rf = max(vecmax(v(xgil.cp)-v(xgil.ep)), vecmax(v(xgil.cn)-v(xgil.en)))
    let vce_q  = max(max(vecmax(v(outp)-v(xgil.cp)), vecmax(v(outn)-v(xgil.cp))), max(vecmax(v(outp)-v(xgil.cn)), vecmax(v(outn)-v(xgil.cn))))
    let vce_cc = vecmax(v(xifb.ccol)-v(xifb.node))
    let vce_ce = vecmax(v(xifb.node)-v(xifb.cee))
    let vbc_rf = max(vecmax(v(xgil.bp)-v(xgil.cp)), vecmax(v(xgil.bn)-v(xgil.cn)))
    let vbc_q  = max(max(vecmax(v(lop)-v(outp)), vecmax(v(lon)-v(outn))), max(vecmax(v(lop)-v(outn)), vecmax(v(lon)-v(outp))))
    let vbc_cc = vecmax(v(outp)-v(xifb.ccol))
    let vbc_ce = vecmax(v(xifb.ceb)-v(xifb.node))

    let idd_gilbert = mean(i(vgil))*1000
    let idd_balun   = mean(i(vifb))*1000

    echo "frf $f arf $a"
    print ain aout gain gain_gilbert gain_balun anode idd_gilbert idd_balun
    print vce_rf vce_q vce_cc vce_ce vbc_rf vbc_q vbc_cc vbc_ce
  end
end
.endc
.end
