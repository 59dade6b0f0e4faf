bias_dc   DC levels and currents of the bias cell
* ==============================================================================
* bias_dc.sp   DC levels of the bias cell, from a settled transient
* ==============================================================================

.include /work/main/bench/design/corners/tt.spice
.include /work/main/cells/bias.spice
.include /work/main/bench/design/bias_load.spice

.option method=gear reltol=1e-4

Vcc   vcc 0 pwl(0 0 10n {vdd})
Xbias vgt vgc vbrf vblo vbp vbce vcc 0 bias
Xload vgt vgc vbrf vblo vbp vbce vcc 0 bias_load

.control
set num_threads=1
save all @n.xbias.xcore_pa.nsg13_lv_pmos[ids]
tran 0.5n 2u uic
let idd     = -i(vcc)
let vdd_end = v(vcc)[length(v(vcc))-1]
meas tran idd_ma    avg idd from=1.9u to=2u
meas tran vgt_v     find v(vgt) at=2u
meas tran vgc_v     find v(vgc) at=2u
meas tran ilow_ua   find i(v.xload.vlow) at=2u
meas tran ihigh_ua  find i(v.xload.vhigh) at=2u
meas tran vbrf_v    find v(vbrf) at=2u
meas tran vblo_v    find v(vblo) at=2u
meas tran vbp_v     find v(vbp) at=2u
meas tran vbce_v    find v(vbce) at=2u
meas tran na_v      find v(xbias.na) at=2u
meas tran nb_v      find v(xbias.nb) at=2u
meas tran vp_v      find v(xbias.vp) at=2u
meas tran vo_v      find v(xbias.vo) at=2u
meas tran start_v   find v(xbias.start) at=2u
meas tran iref_ua   find @n.xbias.xcore_pa.nsg13_lv_pmos[ids] at=2u
meas tran vmd_low_v  find v(xload.lowmid) at=2u
meas tran vmd_high_v find v(xload.highmid) at=2u
let vbe_bp = v(xbias.bpb)-v(xbias.bpe)
let vce_bp = v(xbias.bpc)-v(xbias.bpe)
let vce_ce = v(xbias.cec)-v(xbias.cee)
meas tran vbebp_v   find vbe_bp at=2u
meas tran vcebp_v   find vce_bp at=2u
meas tran vcece_v   find vce_ce at=2u
print idd_ma*1e3 vgt_v vgc_v ilow_ua*1e6 ihigh_ua*1e6
print vdd_end-vbrf_v vdd_end-vblo_v vdd_end-vbp_v vdd_end-vbce_v
print na_v nb_v vp_v vo_v start_v iref_ua*1e6
print vmd_low_v vmd_high_v
print vdd_end-vbp_v-vbebp_v vbebp_v vcebp_v vcece_v
.endc
.end
