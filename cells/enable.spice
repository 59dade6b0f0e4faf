* ==============================================================================
* enable.spice   en threshold, deglitch and header sequencer
* ==============================================================================

* tdel adds to the chain headers' delay behind the bias header, which is
* about 10 ns at tdel = 0 (tt). Take it from 0 to 20 ns.
.subckt enable en hdrb hdrc hdrr hdrk dis vbrf vblo vcc vss tdel=0

* ------------------------------------------------------------------------------
* en input
* ------------------------------------------------------------------------------
Xrpd      en    vss   vss  rppd w=0.5u l=1965u b=0                  ; 1 M, holds an open en low
Xrs       en    eng   vss  rppd w=0.5u l=1.9u b=0                   ; 1 k, keeps the pad off the gate

* PMOS diodes in place of an npn13G2 clamp, which stalls the transient at
* zero current. Each well sits on its own source, so no clamp device takes
* more than one diode drop across any pair.
Xcl1      cl    cl    eng  eng  sg13_hv_pmos w=40u l=0.45u          ; wide, so eng stays well under 3 V with en at vcc
Xcl2      vss   vss   cl   cl   sg13_hv_pmos w=40u l=0.45u

* ------------------------------------------------------------------------------
* Threshold with hysteresis
* ------------------------------------------------------------------------------
* The loads are PMOS, not rppd, because a megohm of rppd carries about 90 fF
* on each end and would slow the release of x by tens of ns.
Xin       x     eng   vss  vss  sg13_hv_nmos w=60u l=0.45u ng=4     ; thresholds 0.6 to 0.85 V with the loads below
Xla       x     vss   vcc  vcc  sg13_hv_pmos w=0.3u l=6u            ; running load, about 5 uA
Xlb       x     y     vcc  vcc  sg13_hv_pmos w=2u l=1.4u            ; standby load, 25 times the running one
Xyp       y     x     vcc  vcc  sg13_hv_pmos w=2u l=0.45u
Xyn       y     x     vss  vss  sg13_hv_nmos w=4u l=0.45u
Xcx       x     vcc   cap_cmim w=3.7u l=3.7u                        ; 20 fF, x follows a supply ramp
Xcy       y     vss   cap_cmim w=6u l=6u                            ; y lags a supply ramp

* ------------------------------------------------------------------------------
* Deglitch, falling en only
* ------------------------------------------------------------------------------
* z is released through rdg and held by cdg to vcc, so a supply ramp lifts
* it with vcc and run stays low.
Xzp       zr    y     vcc  vcc  sg13_hv_pmos w=1u l=0.45u
Xrdg      zr    z     vss  rppd w=0.5u l=29u b=0                    ; 15 k, with x's own release 20 to 40 ns
Xzn       z     y     vss  vss  sg13_hv_nmos w=10u l=0.45u          ; no delay on a wake
Xcdg      z     vcc   cap_cmim w=11.5u l=11.5u                      ; 200 fF
Xrp       run   z     vcc  vcc  sg13_hv_pmos w=16u l=0.45u
Xrn       run   z     vss  vss  sg13_hv_nmos w=8u l=0.45u
Xcrun     run   vss   cap_cmim w=8u l=8u                            ; run lags a supply ramp

* ------------------------------------------------------------------------------
* Pull-down gate, high only with both headers sensed off
* ------------------------------------------------------------------------------
* The sensed inputs sit at the vcc end, so the fall of dis does not pull nb
* or nc below vss through their gate-drain charge.
Xdp1      dp1   nc    vcc  vcc  sg13_hv_pmos w=3u l=0.45u
Xdp2      dp2   nb    dp1  vcc  sg13_hv_pmos w=3u l=0.45u
Xdp3      dis   run   dp2  vcc  sg13_hv_pmos w=3u l=0.45u
Xdn1      dis   run   vss  vss  sg13_hv_nmos w=16u l=0.45u          ; dis falls first on a wake
Xdn2      dis   nb    vss  vss  sg13_hv_nmos w=1u l=0.45u
Xdn3      dis   nc    vss  vss  sg13_hv_nmos w=1u l=0.45u
Xcdis     dis   vcc   cap_cmim w=11.5u l=11.5u                      ; dis follows a supply ramp

* disb rises only once dis is below an NMOS threshold, so no pull-down
* conducts when a header starts to.
Xsdp      disb  dis   vcc  vcc  sg13_hv_pmos w=2u l=0.45u           ; weak against Xsdn, trips near 0.7 V
Xsdn      disb  dis   vss  vss  sg13_hv_nmos w=6u l=0.45u

* ------------------------------------------------------------------------------
* Bias header driver
* ------------------------------------------------------------------------------
* hdrb is pulled low only with dis low, and held low on a sleep until the
* chain headers are sensed off. nc sits at the vcc end, so the fall of hdrb
* does not pull it below vss.
Xbp1      bp1   nc    vcc  vcc  sg13_hv_pmos w=40u l=0.45u
Xbp2      hdrb  run   bp1  vcc  sg13_hv_pmos w=40u l=0.45u
Xbp3      hdrb  disb  vcc  vcc  sg13_hv_pmos w=4u l=0.45u
Xrb       hdrb  bn1   vss  rppd w=2u l=27u b=0                      ; 3.5 k into 4 pF of gate, bias rail up in 3 to 5 ns
Xbn1      bn1   run   bn2  vss  sg13_hv_nmos w=10u l=0.45u
Xbn2      bn1   nc    bn2  vss  sg13_hv_nmos w=10u l=0.45u
Xbn3      bn2   disb  vss  vss  sg13_hv_nmos w=10u l=0.45u

* nb is high while the bias header conducts, read by a PMOS like the header's.
Xsbp      nb    hdrb  vcc  vcc  sg13_hv_pmos w=4u l=0.45u
Xsbn      nb    hdrb  vss  vss  sg13_hv_nmos w=0.5u l=2u            ; weak, so nb trips near the header's own threshold
Xcnb      nb    vss   cap_cmim w=4.5u l=4.5u                        ; nb lags a supply ramp

* ------------------------------------------------------------------------------
* Chain delay
* ------------------------------------------------------------------------------
Xup       u     nb    vcc  vcc  sg13_hv_pmos w=2u l=0.45u
Xun       ur    nb    vss  vss  sg13_hv_nmos w=2u l=0.45u
Xrdl      u     ur    vss  rppd w=0.5u l={max(0.5u, tdel*1.35e4)} b=0 ; 7 k per ns of tdel with cdl
Xcdl      u     vcc   cap_cmim w=10u l=10u                          ; 150 fF
Xqp       nbd   u     vcc  vcc  sg13_hv_pmos w=2u l=0.45u
Xqn       nbd   u     vss  vss  sg13_hv_nmos w=1u l=0.45u

* ------------------------------------------------------------------------------
* Chain header driver
* ------------------------------------------------------------------------------
Xcp1      hdrc  run   vcc  vcc  sg13_hv_pmos w=120u l=0.45u         ; 19 pF of header gate
Xcp2      hdrc  nbd   vcc  vcc  sg13_hv_pmos w=10u l=0.45u
Xcn1      hdrc  run   cn2  vss  sg13_hv_nmos w=10u l=0.45u          ; the LO rail up first, in about 2 ns
Xcn2      cn2   nbd   vss  vss  sg13_hv_nmos w=10u l=0.45u

* Rail order. The LO header takes hdrc, the RF header hdrr through rr and the
* core header hdrk through rk. On a supply ramp and on a wake the LO rail,
* which lifts the quad bases, then rises first, the RF rail behind it while
* vbrf settles, and the core rail, whose loads lift the quad collectors, last.
Xrr       hdrc  hdrr  vss  rppd w=2u l=3.8u b=0                     ; 500 ohm into about 6 pF of RF header gate
Xrk       hdrc  hdrk  vss  rppd w=2u l=5.32u b=0                    ; 700 ohm into about 9 pF of core header gate
Xrp1      hdrr  run   vcc  vcc  sg13_hv_pmos w=40u l=0.45u          ; turn the RF and core headers off with the LO one
Xkp1      hdrk  run   vcc  vcc  sg13_hv_pmos w=60u l=0.45u

Xscp      nc    hdrc  vcc  vcc  sg13_hv_pmos w=4u l=0.45u
Xscn      nc    hdrc  vss  vss  sg13_hv_nmos w=0.5u l=2u            ; weak, so nc trips near the header's own threshold
Xcnc      nc    vss   cap_cmim w=4.5u l=4.5u                        ; nc lags a supply ramp

* ------------------------------------------------------------------------------
* Base-level pull-downs
* ------------------------------------------------------------------------------
Xkrf      vbrf  dis   vss  vss  sg13_hv_nmos w=4u l=0.45u
Xklo      vblo  dis   vss  vss  sg13_hv_nmos w=4u l=0.45u
.ends enable
