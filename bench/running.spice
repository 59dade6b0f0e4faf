* ==============================================================================
* running.spice   operating-point guess for the running state
* ==============================================================================
* The enable cell is bistable and the rails sit behind its headers, so the
* operating point is guided to the running state.
.nodeset v(xdut.xenable.eng)=1.8 v(xdut.xenable.x)=0 v(xdut.xenable.y)={vdd} v(xdut.xenable.z)=0
+ v(xdut.xenable.zr)={vdd} v(xdut.xenable.run)={vdd} v(xdut.xenable.disb)={vdd} v(xdut.xenable.nb)={vdd}
+ v(xdut.xenable.u)=0 v(xdut.xenable.ur)=0 v(xdut.xenable.nbd)={vdd} v(xdut.xenable.nc)={vdd}
+ v(xdut.xenable.bn1)=0
+ v(xdut.xenable.bn2)=0 v(xdut.xenable.cn2)=0
+ v(xdut.hdrb)=0 v(xdut.hdrc)=0 v(xdut.dis)=0
+ v(xdut.vcc_bias)={vdd} v(xdut.vcc_rf)={vdd} v(xdut.vcc_lo)={vdd} v(xdut.vcc_core)={vdd}
