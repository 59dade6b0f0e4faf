* ==============================================================================
* enable.spice   en input, threshold and header drivers
* ==============================================================================

.subckt enable en hdrb hdrc dis vbrf vblo vcc vss

* ------------------------------------------------------------------------------
* en input
* ------------------------------------------------------------------------------
Xrpd      en    vss   vss  rppd w=0.5u l=1965u b=0                  ; 1 M, holds an open en low
Xrs       en    eng   vss  rppd w=0.5u l=23.6u b=0                  ; 12 k, clamp current
Xqa       eng   eng   enm  vss  npn13G2                             ; two-diode clamp
Xqb       enm   enm   vss  vss  npn13G2

* ------------------------------------------------------------------------------
* Threshold with hysteresis
* ------------------------------------------------------------------------------
Xin       x     eng   vss  vss  sg13_hv_nmos w=20u l=0.45u
Xrb       vcc   x     vss  rppd w=0.5u l=1965u b=0                  ; 1 M, running load
Xpf       xf    y     vcc  vcc  sg13_hv_pmos w=1u l=0.45u           ; standby load, on with y low
Xrf       xf    x     vss  rppd w=0.5u l=105.8u b=0                 ; 55 k
Xcx       vcc   x     cap_cmim w=12u l=12u                          ; x follows a supply ramp
Xyp       y     x     vcc  vcc  sg13_hv_pmos w=2u l=0.45u
Xyn       y     x     vss  vss  sg13_hv_nmos w=1u l=0.45u
Xcy       y     vss   cap_cmim w=6u l=6u                            ; y lags a supply ramp

* ------------------------------------------------------------------------------
* Header and pull-down drivers
* ------------------------------------------------------------------------------
Xbp       hdrb  y     vcc  vcc  sg13_hv_pmos w=40u l=0.45u
Xbn       hdrb  y     vss  vss  sg13_hv_nmos w=20u l=0.45u
Xdp       dis   y     vcc  vcc  sg13_hv_pmos w=4u l=0.45u
Xdn       dis   y     vss  vss  sg13_hv_nmos w=4u l=0.45u

Xcp       hdrc  y     vcc  vcc  sg13_hv_pmos w=80u l=0.45u
Xcn       hdrc  y     vss  vss  sg13_hv_nmos w=40u l=0.45u

* ------------------------------------------------------------------------------
* Base-level pull-downs
* ------------------------------------------------------------------------------
Xkrf      vbrf  dis   vss  vss  sg13_hv_nmos w=4u l=0.45u
Xklo      vblo  dis   vss  vss  sg13_hv_nmos w=4u l=0.45u
.ends enable
