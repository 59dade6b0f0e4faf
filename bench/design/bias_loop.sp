bias_loop   loop gain of the bias regulation loop, settled-state part
* ==============================================================================
* bias_loop.sp   settles the bias cell, then runs the open-loop deck
* ==============================================================================

.include corners/tt.spice
.include ../../cells/bias.spice
.include bias_load.spice

.option method=gear reltol=1e-4

Vcc   vcc 0 pwl(0 0 10n {vdd})
Xbias vgt vgc vbrf vblo vbp vbce vcc 0 bias
Xload vgt vgc vbrf vblo vbp vbce vcc 0 bias_load

.control
set num_threads=1
save all @n.xbias.xcore_pa.nsg13_lv_pmos[ids]
tran 0.5n 2u uic
let last = length(time) - 1

* nodeset
echo "* nodeset from the settled transient" > bias_loop_nodeset.inc
foreach node pa pb na nb nq tail da no vp start gtp gtm igp igc igt igm rfp rfg rfs rfm rfd rfk rfh rfx rfc lop log los lom lod lok loh lox loc bpb bps bpm bpc bpe bpt bpn ceb ces cem cec cee cet cen
  let value = v(xbias.$node)[last]
  echo ".nodeset v(xbias.$node)=$&value" >> bias_loop_nodeset.inc
end
foreach node tmid tdrain lowmid highmid
  let value = v(xload.$node)[last]
  echo ".nodeset v(xload.$node)=$&value" >> bias_loop_nodeset.inc
end
foreach node vgt vgc vbrf vblo vbp vbce
  let value = v($node)[last]
  echo ".nodeset v($node)=$&value" >> bias_loop_nodeset.inc
end
let value = v(xbias.vo)[last]
echo ".nodeset v(vo)=$&value v(vgate)=$&value" >> bias_loop_nodeset.inc

* reference current
let iref_tran = @n.xbias.xcore_pa.nsg13_lv_pmos[ids]
let iref_tran = iref_tran[last]
echo "reference current in the transient: $&iref_tran A"

* The open-loop copy moves the second-stage gate off vo onto its own port.
* ngspice takes '>' for itself, so the copies are edited in place.
shell cp corners/tt.spice bias_loop_corner.spice
shell cp ../../cells/bias.spice bias_open.spice
shell sed -i -e "s/^.subckt bias /.subckt bias_open vo vgate /" -e "s/^Xamp_no *no *vo /Xamp_no no vgate /" -e "s/^.ends bias/.ends bias_open/" bias_open.spice

source bias_loop_ac.sp
.endc
.end
