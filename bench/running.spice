* ==============================================================================
* running.spice   operating-point guess for the running state
* ==============================================================================
* The enable cell is bistable and the rails sit behind its headers, so the
* operating point is guided to the running state.
.nodeset v(xdut.xenable.eng)=2.35 v(xdut.xenable.x)=0 v(xdut.xenable.y)={vdd} v(xdut.xenable.z)=0
+ v(xdut.xenable.zr)=0 v(xdut.xenable.run)={vdd} v(xdut.xenable.disb)={vdd} v(xdut.xenable.nb)={vdd}
+ v(xdut.xenable.u)=0 v(xdut.xenable.ur)=0 v(xdut.xenable.nbd)={vdd} v(xdut.xenable.nc)={vdd}
+ v(xdut.xenable.bn1)=0
+ v(xdut.xenable.bn2)=0 v(xdut.xenable.cn2)=0
+ v(xdut.hdrb)=0 v(xdut.hdrc)=0 v(xdut.hdrr)=0 v(xdut.hdrk)=0 v(xdut.dis)=0
+ v(xdut.vcc_bias)={vdd} v(xdut.vcc_rf)={vdd} v(xdut.vcc_lo)={vdd} v(xdut.vcc_core)={vdd}

* Bias cell, rail-referenced where the node hangs from the rail. Without these
* a third of the mismatch samples found no operating point.
.nodeset v(xdut.vbce)={vdd-1.571} v(xdut.vblo)={vdd-0.751} v(xdut.vbp)={vdd-1.722}
+ v(xdut.vbrf)={vdd-0.751} v(xdut.vgc)=0.726 v(xdut.vgt)=0.461 v(xdut.xbias.bpb)={vdd-0.858}
+ v(xdut.xbias.bpc)={vdd-0.746} v(xdut.xbias.bpe)={vdd-1.722} v(xdut.xbias.bpn)=0.248
+ v(xdut.xbias.bpt)=0.746 v(xdut.xbias.ceb)={vdd-0.734} v(xdut.xbias.cec)={vdd-0.336}
+ v(xdut.xbias.cee)={vdd-1.569} v(xdut.xbias.cem)=0.253 v(xdut.xbias.cen)=0.252
+ v(xdut.xbias.ces)=0.884 v(xdut.xbias.cet)=0.844 v(xdut.xbias.da)=0.505 v(xdut.xbias.gtm)=0.235
+ v(xdut.xbias.gtp)={vdd-0.832} v(xdut.xbias.igc)=0.726 v(xdut.xbias.igm)=0.235
+ v(xdut.xbias.igp)={vdd-0.833} v(xdut.xbias.igt)=0.461 v(xdut.xbias.loa)={vdd-0.242}
+ v(xdut.xbias.loc)={vdd-0.149} v(xdut.xbias.lod)={vdd-1.832} v(xdut.xbias.log)={vdd-1.263}
+ v(xdut.xbias.loh)={vdd-0.742} v(xdut.xbias.lok)=0.645 v(xdut.xbias.lom)=0.251
+ v(xdut.xbias.lop)={vdd-0.745} v(xdut.xbias.los)=0.831 v(xdut.xbias.lot)={vdd-0.025}
+ v(xdut.xbias.lou)={vdd-0.285} v(xdut.xbias.na)=0.750 v(xdut.xbias.nb)=0.753 v(xdut.xbias.no)=0.805
+ v(xdut.xbias.nq)=0.689 v(xdut.xbias.pa)={vdd-0.829} v(xdut.xbias.pb)={vdd-0.826}
+ v(xdut.xbias.rfa)={vdd-0.242} v(xdut.xbias.rfc)={vdd-0.149} v(xdut.xbias.rfd)={vdd-1.832}
+ v(xdut.xbias.rfg)={vdd-1.263} v(xdut.xbias.rfh)={vdd-0.742} v(xdut.xbias.rfk)=0.645
+ v(xdut.xbias.rfm)=0.251 v(xdut.xbias.rfp)={vdd-0.745} v(xdut.xbias.rfs)=0.831
+ v(xdut.xbias.rft)={vdd-0.025} v(xdut.xbias.rfu)={vdd-0.285} v(xdut.xbias.start)=0.020
+ v(xdut.xbias.tail)=1.278 v(xdut.xbias.vo)=0.419 v(xdut.xbias.vp)={vdd-0.728}
