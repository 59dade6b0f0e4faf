* ==============================================================================
* bias.spice   rppd-referenced current, tail gates and base levels
* ==============================================================================

.subckt bias vgt vgc vbrf vblo vbp vbce vcc vss

* ------------------------------------------------------------------------------
* Reference core
* ------------------------------------------------------------------------------

* mirror heads
Xcore_pa   pa    vp    vcc   vcc  sg13_lv_pmos w=10u l=0.5u          ; 100 uA unit, short for a light vp
Xcore_pb   pb    vp    vcc   vcc  sg13_lv_pmos w=10u l=0.5u          ; 100 uA unit

* drops that keep the heads under 1.3 V at 3.6 V
Xcore_ra   pa    na    vss   rppd w=1u l=68.23u b=0                  ; 17.6 k, 1.76 V
Xcore_rb   pb    nb    vss   rppd w=1u l=68.23u b=0                  ; 17.6 k, 1.76 V

* VBE/R share
* r2a is 5 % longer than r2b. With both HBTs still off, na then sits above nb
* and the amplifier raises the current instead of resting there.
Xcore_r2a  na    vss   vss   rppd w=1u l=39.04u b=0                  ; 10.1 k
Xcore_r2b  nb    vss   vss   rppd w=1u l=37.17u b=0                  ; 9.6 k, sets the TC with r1

* delta-VBE/R share, 1:8
* r2b/r1 leaves a TC of -615 ppm/K (101.7, 97.8 and 94.2 uA at -40, 27 and
* 85 C, tt), which offsets the rppd sheet spread of the corners, because fast
* rppd comes with 85 C and slow rppd with -40 C.
Xcore_q1   na    na    vss   vss  npn13G2                            ; 1x
Xcore_r1   nb    nq    vss   rppd w=1u l=12.36u b=0                  ; 3.25 k, 18 uA PTAT share
Xcore_q2a  nq    nq    vss   vss  npn13G2                            ; 8x, eight instances
Xcore_q2b  nq    nq    vss   vss  npn13G2
Xcore_q2c  nq    nq    vss   vss  npn13G2
Xcore_q2d  nq    nq    vss   vss  npn13G2
Xcore_q2e  nq    nq    vss   vss  npn13G2
Xcore_q2f  nq    nq    vss   vss  npn13G2
Xcore_q2g  nq    nq    vss   vss  npn13G2
Xcore_q2h  nq    nq    vss   vss  npn13G2

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------

* input stage on a resistor tail, so it runs before the reference does
Xamp_rt    vcc   tail  vss   rppd w=0.5u l=92.28u b=0                ; 47 k, 40 uA
Xamp_pa    da    na    tail  tail sg13_lv_pmos w=16u l=1u            ; long for gain and offset
Xamp_pb    vo    nb    tail  tail sg13_lv_pmos w=16u l=1u
Xamp_na    da    da    vss   vss  sg13_lv_nmos w=2u l=1u             ; 20 uA load
Xamp_nb    vo    da    vss   vss  sg13_lv_nmos w=2u l=1u

* dominant pole
Xamp_cc    vo    vss   cap_cmim w=14u l=14u                          ; 0.3 pF, 65 deg, slews vo in 5 ns at start-up

* vo kick
* With the gate of amp_no, the kick divides a rail ramp down, so the second
* stage runs before the input stage has slewed the compensation cap. A larger
* kick leaves vo high after a fast ramp, and the loop then takes longer to
* settle.
Xamp_ck    vcc   vo    cap_cmim w=5.1u l=5.1u                        ; 39 fF

* second stage
Xamp_no    no    vo    vss   vss  sg13_lv_nmos w=30u l=1u            ; 15x load, 300 uA at balance

* windup clamp
* Below 3.0 V at -40 C the reference heads run out of drain voltage and vo
* would climb to 1.2 V, then take 80 ns to return after a slow supply ramp.
* The clamp holds vo within a threshold of the collapsed second-stage drain
* and is off (VGS near 0.2 V) at the operating point.
Xamp_cl    vo    vo    no    vss  sg13_lv_nmos w=1u l=1u             ; off in regulation
Xamp_ro    vp    no    vss   rppd w=1u l=23.35u b=0                  ; 6.1 k, holds VDS under 1.3 V
Xamp_pd    vp    vp    vcc   vcc  sg13_lv_pmos w=30u l=0.5u ng=3     ; three units for a fast vp node

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* The start gate is released by na, which rises with the core long before
* the tail gates have charged. The caps divide like the resistors, so the gate
* follows a third of the rail from the first ns of a rail ramp.
Xstart_ru  vcc   start vss   rppd w=0.5u l=236u b=0                  ; 120 k
Xstart_rd  start vss   vss   rppd w=0.5u l=117.9u b=0                ; 60 k, gate under 1.3 V at 3.6 V
Xstart_cu  vcc   start cap_cmim w=12u l=12u                          ; 0.2 pF
Xstart_cd  start vss   cap_cmim w=16u l=16u                          ; 0.4 pF with the gates
Xstart_ns  start na    vss   vss  sg13_lv_nmos w=4u l=0.5u           ; outruns the 25 uA divider
Xstart_nd  da    start vss   vss  sg13_lv_nmos w=2u l=0.5u           ; takes the load current, vo rises

* vp pull-down
* Holds vp low while the rail rises, so every head carries current before the
* loop runs. A stack without current would put the rail across one device.
Xstart_np  no    start vss   vss  sg13_lv_nmos w=12u l=0.5u          ; shares ro, heads on early at -40 C

* ------------------------------------------------------------------------------
* Tail gates
* ------------------------------------------------------------------------------

* The cascode gate sits a fixed rppd drop of 0.27 V above the mirror gate.
* One feed then charges both lines, and the mirror drains sit at 0.23 to 0.24 V
* under a 0.44 V tail top.

* vgt and vgc, eight units
Xgt_pa     gtp   vp    vcc   vcc  sg13_lv_pmos w=10u l=0.5u          ; eight 100 uA units
Xgt_pb     gtp   vp    vcc   vcc  sg13_lv_pmos w=10u l=0.5u
Xgt_pc     gtp   vp    vcc   vcc  sg13_lv_pmos w=10u l=0.5u
Xgt_pd     gtp   vp    vcc   vcc  sg13_lv_pmos w=10u l=0.5u
Xgt_pe     gtp   vp    vcc   vcc  sg13_lv_pmos w=10u l=0.5u
Xgt_pf     gtp   vp    vcc   vcc  sg13_lv_pmos w=10u l=0.5u
Xgt_pg     gtp   vp    vcc   vcc  sg13_lv_pmos w=10u l=0.5u
Xgt_ph     gtp   vp    vcc   vcc  sg13_lv_pmos w=10u l=0.5u
Xgt_rp     gtp   vgc   vss   rppd w=1u l=8.39u b=0                   ; 2.2 k, 1.78 V
Xgt_rs     vgc   vgt   vss   rppd w=2u l=2.34u b=0                   ; 338, 0.27 V
Xgt_ca     vgt   vgc   gtm   vss  sg13_lv_nmos w=8u l=0.5u           ; tail unit cascode
Xgt_cb     vgt   vgc   gtm   vss  sg13_lv_nmos w=8u l=0.5u
Xgt_cc     vgt   vgc   gtm   vss  sg13_lv_nmos w=8u l=0.5u
Xgt_cd     vgt   vgc   gtm   vss  sg13_lv_nmos w=8u l=0.5u
Xgt_ce     vgt   vgc   gtm   vss  sg13_lv_nmos w=8u l=0.5u
Xgt_cf     vgt   vgc   gtm   vss  sg13_lv_nmos w=8u l=0.5u
Xgt_cg     vgt   vgc   gtm   vss  sg13_lv_nmos w=8u l=0.5u
Xgt_ch     vgt   vgc   gtm   vss  sg13_lv_nmos w=8u l=0.5u
Xgt_ma     gtm   vgt   vss   vss  sg13_lv_nmos w=8u l=0.5u           ; tail unit mirror
Xgt_mb     gtm   vgt   vss   vss  sg13_lv_nmos w=8u l=0.5u
Xgt_mc     gtm   vgt   vss   vss  sg13_lv_nmos w=8u l=0.5u
Xgt_md     gtm   vgt   vss   vss  sg13_lv_nmos w=8u l=0.5u
Xgt_me     gtm   vgt   vss   vss  sg13_lv_nmos w=8u l=0.5u
Xgt_mf     gtm   vgt   vss   vss  sg13_lv_nmos w=8u l=0.5u
Xgt_mg     gtm   vgt   vss   vss  sg13_lv_nmos w=8u l=0.5u
Xgt_mh     gtm   vgt   vss   vss  sg13_lv_nmos w=8u l=0.5u

* vgt decoupling
Xgt_c1     vgt   vss   cap_cmim w=41u l=41u                          ; 2.5 pF, reference noise
Xgt_c2     vgt   vss   cap_cmim w=41u l=41u                          ; 2.5 pF

* vgc start-up kick
* About 16 pF of cascode gates would charge through the 338 ohm offset
* resistor for 20 ns after the core runs. The supply ramp lifts vgc, and
* through the offset resistor vgt, before the core has started.
Xgt_k      vcc   vgc   cap_cmim w=36u l=36u                          ; 2 pF

* internal gates for the cell's own sinks
* One lightly loaded unit, so that the replicas run before the 10 pF of tail
* gates has charged.
Xig_p      igp   vp    vcc   vcc  sg13_lv_pmos w=10u l=0.5u          ; one unit
Xig_rp     igp   igc   vss   rppd w=1u l=69.01u b=0                  ; 17.8 k, 1.78 V
Xig_rs     igc   igt   vss   rppd w=1u l=10.24u b=0                  ; 2.7 k, 0.27 V
Xig_c      igt   igc   igm   vss  sg13_lv_nmos w=8u l=0.5u           ; tail unit
Xig_m      igm   igt   vss   vss  sg13_lv_nmos w=8u l=0.5u

* igc kick
* A rail ramp lifts igc, so the cell's own sinks conduct before the drops
* above them can put the rail on a drain. A larger kick pulls igc down far
* enough on a falling rail that the replica sinks pass 1.3 V at 3.6 V.
Xig_k      vcc   igc   cap_cmim w=7u l=7u                            ; 74 fF

* ------------------------------------------------------------------------------
* Balun base levels
* ------------------------------------------------------------------------------

* vbrf replica
Xrf_rdrop  vcc   rfp   vss   rppd w=1u l=14.13u b=0                  ; 3.7 k, 0.74 V at 200 uA
Xrf_prep   rfg   rfg   rfp   rfp  sg13_lv_pmos w=60u l=0.25u ng=6    ; 3.3 uA/um, as the follower; short for a light rfg
Xrf_rs     rfg   rfs   vss   rppd w=1u l=23.47u b=0                  ; 6.1 k, sink top under 1.3 V at 3.6 V
Xrf_nsa    rfs   igc   rfm   vss  sg13_lv_nmos w=8u l=0.5u           ; two tail units
Xrf_nsb    rfs   igc   rfm   vss  sg13_lv_nmos w=8u l=0.5u
Xrf_nma    rfm   igt   vss   vss  sg13_lv_nmos w=8u l=0.5u
Xrf_nmb    rfm   igt   vss   vss  sg13_lv_nmos w=8u l=0.5u

* sink top hold
* The cap to vss holds rfs down while the sink current builds up, and the cap
* to vbrf lifts the cascode gate of the follower as vbrf rises, so that pf
* keeps its drain within 1.3 V on a wake.
Xrf_cs     rfs   vss   cap_cmim w=13u l=13u                          ; 0.25 pF
Xrf_cb     rfs   vbrf  cap_cmim w=7u l=7u                            ; 74 fF, more overdrives the sink

* vbrf follower
* A cascode and a diode take the place of a drain resistor, so the follower
* can sink milliamps while the balun decoupling settles at start-up.
Xrf_ps     rft   rfp   vcc   vcc  sg13_lv_pmos w=240u l=0.13u ng=24  ; 20 mV at 600 uA, on with the replica
Xrf_rtop   rft   vbrf  vss   rppd w=4u l=18.84u b=0                  ; 1.24 k, 600 uA
Xrf_pf     rfd   rfg   vbrf  vbrf sg13_lv_pmos w=180u l=0.25u ng=18  ; 600 uA at the replica density
Xrf_pc     rfk   rfs   rfd   rfd  sg13_lv_pmos w=60u l=0.25u ng=6    ; splits the drop
Xrf_nd     rfk   rfk   vss   vss  sg13_lv_nmos w=12u l=0.5u          ; 0.65 V at 600 uA

* vbrf pull-up
* The follower only sinks, and the balun decoupling to vss would charge
* through rtop alone. Four npn13G2 followers and the PMOS pu pull vbrf up
* while their gate line rfu rests two diodes below the rail, from the first
* ns of a rail ramp. The pair pa and pb compares vbrf with ceb, the vbce
* drop, which sits about 10 mV above the replica level rfp without the gate
* of ps on it, and, once vbrf is within a few tens of mV of it, steers its
* tail onto rfu. That turns ph and pu off, and rh takes the helper base to
* vbrf. Every device of the pull-up is a PMOS or a resistor, so no sink waits
* at zero current with the rail on its drain.
Xrf_nha    vcc   rfh   vbrf  vss  npn13G2                            ; four, 3 mA each at start-up
Xrf_nhb    vcc   rfh   vbrf  vss  npn13G2
Xrf_nhc    vcc   rfh   vbrf  vss  npn13G2
Xrf_nhd    vcc   rfh   vbrf  vss  npn13G2
Xrf_ph     rfh   rfu   vcc   vcc  sg13_lv_pmos w=8u l=0.13u          ; helper base current
Xrf_rh     rfh   vbrf  vss   rppd w=0.5u l=39u b=0                   ; 20 k, helpers at zero VBE once ph is off
Xrf_pu     vbrf  rfu   vcc   vcc  sg13_lv_pmos w=40u l=0.13u ng=4    ; takes vbrf past the helpers' VBE
Xrf_rt     vcc   rfa   vss   rppd w=1u l=19u b=0                     ; 5 k, 35 uA tail
Xrf_pa     vbrf  vbrf  rfa   rfa  sg13_lv_pmos w=20u l=0.5u ng=2     ; twice pb, sets the trip point with rd
Xrf_pb     rfu   ceb   rfa   rfa  sg13_lv_pmos w=10u l=0.5u
Xrf_pda    rfc   rfc   vcc   vcc  sg13_lv_pmos w=8u l=0.5u           ; two diodes hold rfu
Xrf_pdb    rfu   rfu   rfc   rfc  sg13_lv_pmos w=8u l=0.5u           ; within 1.3 V of vcc
Xrf_rd     rfu   vss   vss   rppd w=0.5u l=787u b=0                  ; 400 k, 6 uA against the tail
Xrf_cd     rfu   vss   cap_cmim w=6u l=6u                            ; 55 fF, keeps rfu down on a ramp

* vblo replica
Xlo_rdrop  vcc   lop   vss   rppd w=1u l=14.13u b=0                  ; as vbrf
Xlo_prep   log   log   lop   lop  sg13_lv_pmos w=60u l=0.25u ng=6
Xlo_rs     log   los   vss   rppd w=1u l=23.47u b=0                  ; as vbrf, also holds lo_pc under 1.3 V
Xlo_nsa    los   igc   lom   vss  sg13_lv_nmos w=8u l=0.5u
Xlo_nsb    los   igc   lom   vss  sg13_lv_nmos w=8u l=0.5u
Xlo_nma    lom   igt   vss   vss  sg13_lv_nmos w=8u l=0.5u
Xlo_nmb    lom   igt   vss   vss  sg13_lv_nmos w=8u l=0.5u

* sink top hold
Xlo_cs     los   vss   cap_cmim w=13u l=13u                          ; as vbrf
Xlo_cb     los   vblo  cap_cmim w=7u l=7u                            ; as vbrf

* vblo follower
Xlo_ps     lot   lop   vcc   vcc  sg13_lv_pmos w=240u l=0.13u ng=24  ; as vbrf
Xlo_rtop   lot   vblo  vss   rppd w=4u l=18.84u b=0                  ; as vbrf
Xlo_pf     lod   log   vblo  vblo sg13_lv_pmos w=180u l=0.25u ng=18
Xlo_pc     lok   los   lod   lod  sg13_lv_pmos w=60u l=0.25u ng=6
Xlo_nd     lok   lok   vss   vss  sg13_lv_nmos w=12u l=0.5u

* vblo pull-up
Xlo_nha    vcc   loh   vblo  vss  npn13G2                            ; as vbrf
Xlo_nhb    vcc   loh   vblo  vss  npn13G2
Xlo_nhc    vcc   loh   vblo  vss  npn13G2
Xlo_nhd    vcc   loh   vblo  vss  npn13G2
Xlo_ph     loh   lou   vcc   vcc  sg13_lv_pmos w=8u l=0.13u          ; as vbrf
Xlo_rh     loh   vblo  vss   rppd w=0.5u l=39u b=0                   ; as vbrf
Xlo_pu     vblo  lou   vcc   vcc  sg13_lv_pmos w=40u l=0.13u ng=4    ; as vbrf
Xlo_rt     vcc   loa   vss   rppd w=1u l=19u b=0                     ; as vbrf
Xlo_pa     vblo  vblo  loa   loa  sg13_lv_pmos w=20u l=0.5u ng=2     ; as vbrf
Xlo_pb     lou   ceb   loa   loa  sg13_lv_pmos w=10u l=0.5u
Xlo_pda    loc   loc   vcc   vcc  sg13_lv_pmos w=8u l=0.5u           ; as vbrf
Xlo_pdb    lou   lou   loc   loc  sg13_lv_pmos w=8u l=0.5u           ; as vbrf
Xlo_rd     lou   vss   vss   rppd w=0.5u l=787u b=0                  ; as vbrf
Xlo_cd     lou   vss   cap_cmim w=6u l=6u                            ; as vbrf

* ------------------------------------------------------------------------------
* Follower base levels
* ------------------------------------------------------------------------------

* vbp drop
* The drop is a divider share of the supply, a quarter of VCC. It is 0.75 V
* at 3.0 V, where the RF pair VCB at -40 C is least, and 0.9 V at 3.6 V,
* which holds the Gilbert sink cascode drains (the RF pair emitters) under
* 1.3 V to bulk. The divider carries current from the first mV of a rail
* ramp, so the follower never sees its base at the rail.
Xbp_rdrop  vcc   bpb   vss   rppd w=1u l=32.14u b=0                  ; 8.35 k
Xbp_rs     bpb   vss   vss   rppd w=1u l=94.60u b=0                  ; 24.6 k

* vbp follower
* The follower sinks 800 uA through a short series resistor, so that it
* holds vbp while the RF pair coupling caps discharge into it at start-up.
Xbp_rc     vcc   bpc   vss   rppd w=1u l=3.32u b=0                   ; 0.9 k, VCE 1.0 V
Xbp_q      bpc   bpb   bpe   vss  npn13G2
Xbp_rser   bpe   vbp   vss   rppd w=4u l=0.76u b=0                   ; 50
Xbp_re     bpe   bpt   vss   rppd w=1u l=3.83u b=0                   ; 1 k, keeps the sink under 1.3 V
Xbp_nfc    bpt   igc   bpn   vss  sg13_lv_nmos w=64u l=0.5u ng=8     ; 8 units
Xbp_nfm    bpn   igt   vss   vss  sg13_lv_nmos w=64u l=0.5u ng=8

* vbce drop
Xce_rdrop  vcc   ceb   vss   rppd w=1u l=27.92u b=0                  ; 7.25 k, vbce 40 mV lower for the IF CE peak VBC
Xce_rs     ceb   ces   vss   rppd w=1u l=65.85u b=0                  ; 17.1 k, keeps the sink under 1.3 V
Xce_ns     ces   igc   cem   vss  sg13_lv_nmos w=8u l=0.5u
Xce_nm     cem   igt   vss   vss  sg13_lv_nmos w=8u l=0.5u
Xce_cs     ces   vss   cap_cmim w=8u l=8u                            ; 0.1 pF, holds ces while the sink starts

* vbce follower
Xce_rc     vcc   cec   vss   rppd w=1u l=2.82u b=0                   ; 0.8 k, 460 uA with the CE base
Xce_q      cec   ceb   cee   vss  npn13G2
Xce_rser   cee   vbce  vss   rppd w=2u l=1.28u b=0
Xce_re     cee   cet   vss   rppd w=1u l=8.45u b=0                   ; 2.2 k, keeps the sink under 1.3 V
Xce_nfc    cet   igc   cen   vss  sg13_lv_nmos w=32u l=0.5u ng=4
Xce_nfm    cen   igt   vss   vss  sg13_lv_nmos w=32u l=0.5u ng=4

.ends bias
