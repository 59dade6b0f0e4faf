bias_dc   DC levels and currents of the bias cell
* ==============================================================================
* bias_dc.sp   DC levels of the bias cell from a settled transient
* ==============================================================================

.include corners/tt.spice
.include ../../cells/bias.spice
.include bias_load.spice

.option method=gear reltol=1e-4

Vcc   vcc 0 pwl(0 0 10n {vdd})
Ren   vcc en 1k
Xbias vgt vgc vbrf vblo vbp vbce en vcc 0 bias
Xload vgt vgc vbrf vblo vbp vbce vcc 0 bias_load

.control
set num_threads=1

* A self-biased loop can land in its zero state in a bare .op, so the levels
* are read at the end of a 2 us transient.
save all @n.xbias.xcore_pa.nsg13_lv_pmos[ids]
tran 0.5n 2u uic

* ------------------------------------------------------------------------------
* Levels
* ------------------------------------------------------------------------------

let idd      = -i(vcc)
let ilow     = -i(v.xload.vlow)
let ihigh    = -i(v.xload.vhigh)
let drop_rf  = v(vcc) - v(vbrf)
let drop_lo  = v(vcc) - v(vblo)
let vbe_bp   = v(xbias.bpb) - v(xbias.bpe)
let vbe_ce   = v(xbias.ceb) - v(xbias.cee)
let drop_bp  = v(vcc) - v(vbp) - vbe_bp
let drop_ce  = v(vcc) - v(vbce) - vbe_ce
let vce_bp   = v(xbias.bpc) - v(xbias.bpe)
let vce_ce   = v(xbias.cec) - v(xbias.cee)

meas tran idd_ma     avg  idd  from=1.9u to=2u
meas tran iref_a     find @n.xbias.xcore_pa.nsg13_lv_pmos[ids] at=2u
meas tran vgt_v      find v(vgt)  at=2u
meas tran vgc_v      find v(vgc)  at=2u
meas tran tail_low   find ilow    at=2u
meas tran tail_high  find ihigh   at=2u
meas tran drain_low  find v(xload.lowmid)  at=2u
meas tran drain_high find v(xload.highmid) at=2u
meas tran vbrf_drop  find drop_rf at=2u
meas tran vblo_drop  find drop_lo at=2u
meas tran vbp_drop   find drop_bp at=2u
meas tran vbce_drop  find drop_ce at=2u
meas tran vbe_vbp    find vbe_bp  at=2u
meas tran vbe_vbce   find vbe_ce  at=2u
meas tran vce_vbp    find vce_bp  at=2u
meas tran vce_vbce   find vce_ce  at=2u
meas tran na_v       find v(xbias.na) at=2u
meas tran nb_v       find v(xbias.nb) at=2u
meas tran start_v    find v(xbias.start) at=2u

* ------------------------------------------------------------------------------
* Report
* ------------------------------------------------------------------------------

let idd_ma     = idd_ma*1e3
let iref_ua    = iref_a*1e6
let tail_low   = tail_low*1e6
let tail_high  = tail_high*1e6
echo "supply mA, reference uA, unit tail uA at 0.44 V and 1.3 V tops"
print idd_ma iref_ua tail_low tail_high
echo "tail gates and unit mirror drains, V"
print vgt_v vgc_v drain_low drain_high
echo "VCC - vbrf, VCC - vblo, VCC - vbp - VBE, VCC - vbce - VBE, V"
print vbrf_drop vblo_drop vbp_drop vbce_drop
echo "follower VBE and VCE, V"
print vbe_vbp vbe_vbce vce_vbp vce_vbce
echo "core nodes and start gate, V"
print na_v nb_v start_v
.endc
.end
