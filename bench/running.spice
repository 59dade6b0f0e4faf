* ==============================================================================
* running.spice   operating-point guess for the running state
* ==============================================================================
* The enable cell is bistable and the rails sit behind its headers, so the
* operating point is guided to the running state.
.nodeset v(xdut.xenable.x)=0 v(xdut.xenable.y)={vdd} v(xdut.hdrb)=0 v(xdut.hdrc)=0 v(xdut.dis)=0
+ v(xdut.vcc_bias)={vdd} v(xdut.vcc_rf)={vdd} v(xdut.vcc_lo)={vdd} v(xdut.vcc_core)={vdd}
