core_lo: Gilbert cell and IF balun LO feedthrough, RF off
* ==============================================================================
* core_lo.sp   LO feedthrough at the IF port
* ==============================================================================
.include corners/tt.spice
.include bias_standin.spice
.include ../../cells/gilbert_core.spice
.include ../../cells/if_balun.spice
.option method=gear reltol=1e-4

.param flo=5e9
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
* RF source off, 60 ohm a side
* ------------------------------------------------------------------------------
Vrfp    rsp   0     0
Vrfn    rsn   0     0
Rrfp    rsp   rfp   60
Rrfn    rsn   rfn   60

* ------------------------------------------------------------------------------
* Device under test, 50 ohm IF load
* ------------------------------------------------------------------------------
Xgil    rfp   rfn   lop   lon   outp  outn  vbp   vgt   vgc   vccg  0  gilbert_core
Xifb    outp  outn  ifo   vbce  vgt   vgc   vcci  0     if_balun
Rload   ifo   0     50

.save v(ifo) v(lop) v(lon) v(outp) v(outn)

.control
set num_threads=1
let tsettle = 10n
tran 4p 20n 10n 4p
linearize
let t = time - tsettle
foreach h 1 2
  let w = 2*pi*5e9*$h
  let aif  = sqrt((2*mean(v(ifo)*cos(w*t)))^2 + (2*mean(v(ifo)*sin(w*t)))^2)
  let vlo  = v(lop) - v(lon)
  let alo  = sqrt((2*mean(vlo*cos(w*t)))^2 + (2*mean(vlo*sin(w*t)))^2)
  let vdm  = v(outp) - v(outn)
  let vcm  = (v(outp) + v(outn))/2
  let adm  = sqrt((2*mean(vdm*cos(w*t)))^2 + (2*mean(vdm*sin(w*t)))^2)
  let acm  = sqrt((2*mean(vcm*cos(w*t)))^2 + (2*mean(vcm*sin(w*t)))^2)
  let pif_dbm = 10*log10(aif^2/100*1000)
  echo "LO harmonic $h"
  print aif pif_dbm alo adm acm
end
.endc
.end
