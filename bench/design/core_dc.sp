core_dc: Gilbert cell and IF balun operating point
* ==============================================================================
* core_dc.sp   Gilbert and IF balun DC levels and currents
* ==============================================================================
.include corners/tt.spice
.include bias_standin.spice
.include ../../cells/gilbert_core.spice
.include ../../cells/if_balun.spice
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vvcc    vcc   0     {vdd}
Vgil    vcc   vccg  0
Vifb    vcc   vcci  0
Xbias   vgt   vgc   vbrf  vblo  vbp   vbce  vcc   0     bias_standin

* ------------------------------------------------------------------------------
* Stimulus at rest
* ------------------------------------------------------------------------------
Vlo     lodc  0     {vdd-0.70}
Rlop    lodc  lop   100
Rlon    lodc  lon   100
Rrfp    rfp   0     60
Rrfn    rfn   0     60

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Xgil    rfp   rfn   lop   lon   outp  outn  vbp   vgt   vgc   vccg  0  gilbert_core
Xifb    outp  outn  ifo   vbce  vgt   vgc   vcci  0     if_balun
Rload   ifo   0     50

.control
set num_threads=1
op

* supply currents, mA
let idd_gilbert = i(vgil)*1000
let idd_balun   = i(vifb)*1000
print idd_gilbert idd_balun

* node levels
print v(vcc) v(outp) v(outn) v(lop) v(xgil.cp) v(vbp) v(xgil.bp) v(xgil.ep) v(xgil.tp)
print v(xifb.node) v(xifb.ccol) v(vbce) v(xifb.ceb) v(xifb.cee) v(xifb.tail)

* junction and device voltages
let vce_rf    = v(xgil.cp) - v(xgil.ep)
let vce_quad  = v(outp) - v(xgil.cp)
let vce_cc    = v(xifb.ccol) - v(xifb.node)
let vce_ce    = v(xifb.node) - v(xifb.cee)
let vcb_rf    = v(xgil.cp) - v(xgil.bp)
let vcb_quad  = v(outp) - v(lop)
let vcb_cc    = v(xifb.ccol) - v(outp)
let vcb_ce    = v(xifb.node) - v(xifb.ceb)
print vce_rf vce_quad vce_cc vce_ce vcb_rf vcb_quad vcb_cc vcb_ce

let vds_sink_mirror  = v(xgil.tp)
let vds_sink_cascode = v(xgil.ep) - v(xgil.tp)
let vds_ce_mirror    = v(xifb.tail)
let vds_ce_cascode   = v(xifb.cee) - v(xifb.tail)
print vds_sink_mirror vds_sink_cascode vds_ce_mirror vds_ce_cascode
.endc
.end
