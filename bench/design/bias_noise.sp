bias_noise   tail current noise from the bias cell, settled-state part
* ==============================================================================
* bias_noise.sp   settles the bias cell, then runs the noise deck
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
tran 0.5n 2u uic
let last = length(time) - 1

* nodeset and gate levels
echo "* nodeset from the settled transient" > bias_noise_nodeset.inc
foreach node pa pb na nb nq tail da no vp start gtp gtm igp igc igt igm rfp rfg rfs rfm rfd rfk rfh rfu rfa rfc lop log los lom lod lok loh lou loa loc bpb bps bpc bpe bpt bpn ceb ces cem cec cee cet cen
  let value = v(xbias.$node)[last]
  echo ".nodeset v(xbias.$node)=$&value" >> bias_noise_nodeset.inc
end
foreach node tmid tdrain lowmid highmid
  let value = v(xload.$node)[last]
  echo ".nodeset v(xload.$node)=$&value" >> bias_noise_nodeset.inc
end
foreach node vgt vgc vbrf vblo vbp vbce
  let value = v($node)[last]
  echo ".nodeset v($node)=$&value" >> bias_noise_nodeset.inc
end
let value = v(xbias.vo)[last]
echo ".nodeset v(xbias.vo)=$&value" >> bias_noise_nodeset.inc
let gate = v(vgt)[last]
let cascode = v(vgc)[last]
echo ".param vgt_dc=$&gate vgc_dc=$&cascode" >> bias_noise_nodeset.inc

shell cp corners/tt.spice bias_noise_corner.spice
source bias_noise_ac.sp
.endc
.end
