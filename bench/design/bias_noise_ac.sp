bias_noise_ac   noise of a unit tail on the bias cell and on ideal gates
* ==============================================================================
* bias_noise_ac.sp   unit tail current noise at 200 MHz and 5 GHz
* ==============================================================================
* Sourced by bias_noise.sp from the run folder, which holds the corner and
* the nodeset of the settled transient.

.include bias_noise_corner.spice
.include ../../cells/bias.spice
.include bias_load.spice
.include bias_noise_nodeset.inc

.option method=gear reltol=1e-4

Vcc   vcc 0 dc {vdd} ac 1
Ren   vcc en 1k
Xbias vgt vgc vbrf vblo vbp vbce en vcc 0 bias
Xload vgt vgc vbrf vblo vbp vbce vcc 0 bias_load

* unit tail on the bias cell, noiseless 1 kohm sense to a 0.54 V top
Xcell_c  cell  vgc  cellm 0 sg13_lv_nmos w=8u l=0.5u
Xcell_m  cellm vgt  0     0 sg13_lv_nmos w=8u l=0.5u
Rcell    top   cell 1k noisy=0
Vtop     top   0    0.54

* same unit on noiseless gates at the same levels
Xideal_c ideal idgc idealm 0 sg13_lv_nmos w=8u l=0.5u
Xideal_m idealm idgt 0     0 sg13_lv_nmos w=8u l=0.5u
Rideal   top   ideal 1k noisy=0
Vidgt    idgt  0    {vgt_dc}
Vidgc    idgc  0    {vgc_dc}

.control
set num_threads=1
op
let itail_ua = (v(top) - v(cell))*1e3
let iideal_ua = (v(top) - v(ideal))*1e3
print itail_ua iideal_ua v(vgt) v(vgc)

* output noise in pA/rtHz through the 1 kohm sense, at 200 MHz and 5 GHz
noise v(cell) Vcc lin 2 2e8 5e9
setplot noise1
let cell_pa = onoise_spectrum*1e9
noise v(ideal) Vcc lin 2 2e8 5e9
setplot noise3
let ideal_pa = onoise_spectrum*1e9
let excess_db = 20*log10(noise1.cell_pa/ideal_pa)
echo "unit tail noise at 200 MHz and 5 GHz, pA/rtHz: bias cell, ideal gates, excess dB"
print noise1.cell_pa ideal_pa excess_db
.endc
.end
