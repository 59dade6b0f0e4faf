bias_loop_ac   open-loop deck of the bias regulation loop
* ==============================================================================
* bias_loop_ac.sp   loop gain by injection at the second-stage gate
* ==============================================================================
* Sourced by bias_loop.sp from the run folder, which holds the corner, the
* open-loop copy of the cell and the nodeset of the settled transient.

.include bias_loop_corner.spice
.include bias_open.spice
.include bias_load.spice
.include bias_loop_nodeset.inc

.option method=gear reltol=1e-4

Vcc   vcc 0 {vdd}
Xbias vo vgate vgt vgc vbrf vblo vbp vbce vcc 0 bias_open
Xload vgt vgc vbrf vblo vbp vbce vcc 0 bias_load

* loop break
* The inductor closes the loop at DC, and the source drives the gate at AC.
Lbreak vo    vgate 1e6
Cinj   vgate inj   1
Vinj   inj   0     dc 0 ac 1

* stand-in for the gate load that the break takes off vo
Xgate  gated vo 0 0 sg13_lv_nmos w=10u l=1u
Vgated gated 0 1.0

.control
set num_threads=1
save all @n.xbias.xcore_pa.nsg13_lv_pmos[ids]
op
let iref_ua = @n.xbias.xcore_pa.nsg13_lv_pmos[ids]*1e6
print iref_ua v(vo) v(xbias.na) v(xbias.nb)
set iref = "$&iref_ua"
ac dec 40 1k 10G
let loop  = -v(vo)/v(vgate)
let gain  = db(loop)
let phase = 180/pi*cph(loop)
meas ac gain_dc_db find gain at=1k
meas ac ugf_hz     when gain=0
meas ac phase_ugf  find phase at=ugf_hz
let pm = 180 + phase_ugf
meas ac f180_hz    when phase=-180
meas ac gain_180   find gain at=f180_hz
let gain_margin_db = -gain_180
echo "reference current $iref uA"
print pm ugf_hz gain_dc_db gain_margin_db
.endc
.end
