* ==============================================================================
* bias.spice   zero-TC reference, tail gates and base levels
* ==============================================================================

.subckt bias vgt vgc vbrf vblo vbp vbce vcc vss

* ------------------------------------------------------------------------------
* Reference core
* ------------------------------------------------------------------------------

* PMOS unit w=10u l=0.5u carries one reference current (100 uA), short for a
* light vp node
Xcore_pa   pa    vp    vcc   vcc  sg13_lv_pmos w=10u l=0.5u
Xcore_pb   pb    vp    vcc   vcc  sg13_lv_pmos w=10u l=0.5u

* 1.76 V drops keep the PMOS VDS under 1.3 V at 3.6 V
Xcore_ra   pa    na    vss  rppd w=1u l=68.23u b=0
Xcore_rb   pb    nb    vss  rppd w=1u l=68.23u b=0

* VBE/R share
* r2a is 5 % longer, so with both HBTs still off na sits above nb and the
* amplifier raises the current rather than resting there.
Xcore_r2a  na    vss   vss  rppd w=1u l=39.04u b=0
Xcore_r2b  nb    vss   vss  rppd w=1u l=37.17u b=0

* delta-VBE/R share, 1:8
Xcore_q1   na    na    vss   vss  npn13G2
Xcore_r1   nb    nq    vss  rppd w=1u l=12.36u b=0
Xcore_q2a  nq    nq    vss   vss  npn13G2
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

* resistor tail, so the amplifier runs before the reference does
Xamp_rt    vcc   tail  vss  rppd w=0.5u l=92.28u b=0
Xamp_pa    da    na    tail  tail sg13_lv_pmos w=16u l=1u
Xamp_pb    vo    nb    tail  tail sg13_lv_pmos w=16u l=1u
Xamp_na    da    da    vss   vss  sg13_lv_nmos w=2u l=1u
Xamp_nb    vo    da    vss   vss  sg13_lv_nmos w=2u l=1u

* dominant pole
Xamp_cc    vo    vss   cap_cmim w=18u l=18u

* second stage, 10x the load so that it carries 200 uA at balance, into two
* PMOS units for a fast vp node
Xamp_no    no    vo    vss   vss  sg13_lv_nmos w=20u l=1u
Xamp_ro    vp    no    vss  rppd w=1u l=35.15u b=0
Xamp_pd    vp    vp    vcc   vcc  sg13_lv_pmos w=20u l=0.5u ng=2

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* divider keeps the start gate under 1.3 V at 3.6 V
Xstart_ru  vcc   start vss  rppd w=0.5u l=236u b=0
Xstart_rd  start vss   vss  rppd w=0.5u l=117.9u b=0
* released by na, which rises with the core well before vgt has charged
Xstart_ns  start na    vss   vss  sg13_lv_nmos w=4u l=0.5u
Xstart_nd  da    start vss   vss  sg13_lv_nmos w=2u l=0.5u

* ------------------------------------------------------------------------------
* Tail gates
* ------------------------------------------------------------------------------

* The cascode gate sits a fixed rppd drop (0.27 V) above the mirror gate, so
* one feed charges both and the mirror drains stay near 0.22 V.

* vgt and vgc for the tails, eight units
Xgt_pa     gtp   vp    vcc   vcc  sg13_lv_pmos w=10u l=0.5u
Xgt_pb     gtp   vp    vcc   vcc  sg13_lv_pmos w=10u l=0.5u
Xgt_pc     gtp   vp    vcc   vcc  sg13_lv_pmos w=10u l=0.5u
Xgt_pd     gtp   vp    vcc   vcc  sg13_lv_pmos w=10u l=0.5u
Xgt_pe     gtp   vp    vcc   vcc  sg13_lv_pmos w=10u l=0.5u
Xgt_pf     gtp   vp    vcc   vcc  sg13_lv_pmos w=10u l=0.5u
Xgt_pg     gtp   vp    vcc   vcc  sg13_lv_pmos w=10u l=0.5u
Xgt_ph     gtp   vp    vcc   vcc  sg13_lv_pmos w=10u l=0.5u
Xgt_rp     gtp   vgc   vss  rppd w=1u l=8.39u b=0
Xgt_rs     vgc   vgt   vss  rppd w=2u l=2.34u b=0
Xgt_ca     vgt   vgc   gtm   vss  sg13_lv_nmos w=8u l=0.5u
Xgt_cb     vgt   vgc   gtm   vss  sg13_lv_nmos w=8u l=0.5u
Xgt_cc     vgt   vgc   gtm   vss  sg13_lv_nmos w=8u l=0.5u
Xgt_cd     vgt   vgc   gtm   vss  sg13_lv_nmos w=8u l=0.5u
Xgt_ce     vgt   vgc   gtm   vss  sg13_lv_nmos w=8u l=0.5u
Xgt_cf     vgt   vgc   gtm   vss  sg13_lv_nmos w=8u l=0.5u
Xgt_cg     vgt   vgc   gtm   vss  sg13_lv_nmos w=8u l=0.5u
Xgt_ch     vgt   vgc   gtm   vss  sg13_lv_nmos w=8u l=0.5u
Xgt_ma     gtm   vgt   vss   vss  sg13_lv_nmos w=8u l=0.5u
Xgt_mb     gtm   vgt   vss   vss  sg13_lv_nmos w=8u l=0.5u
Xgt_mc     gtm   vgt   vss   vss  sg13_lv_nmos w=8u l=0.5u
Xgt_md     gtm   vgt   vss   vss  sg13_lv_nmos w=8u l=0.5u
Xgt_me     gtm   vgt   vss   vss  sg13_lv_nmos w=8u l=0.5u
Xgt_mf     gtm   vgt   vss   vss  sg13_lv_nmos w=8u l=0.5u
Xgt_mg     gtm   vgt   vss   vss  sg13_lv_nmos w=8u l=0.5u
Xgt_mh     gtm   vgt   vss   vss  sg13_lv_nmos w=8u l=0.5u

* vgt decoupling, 5 pF
Xgt_c1     vgt   vss   cap_cmim w=41u l=41u
Xgt_c2     vgt   vss   cap_cmim w=41u l=41u

* internal gates for the cell's own sinks, one unit, lightly loaded so that
* they are up before the 10 pF of tail gates
Xig_p      igp   vp    vcc   vcc  sg13_lv_pmos w=10u l=0.5u
Xig_rp     igp   igc   vss  rppd w=1u l=69.01u b=0
Xig_rs     igc   igt   vss  rppd w=1u l=10.24u b=0
Xig_c      igt   igc   igm   vss  sg13_lv_nmos w=8u l=0.5u
Xig_m      igm   igt   vss   vss  sg13_lv_nmos w=8u l=0.5u

* ------------------------------------------------------------------------------
* Balun base levels
* ------------------------------------------------------------------------------

* vbrf replica, 0.74 V at 200 uA; the low replica impedance lets the follower
* gate recover quickly from the pull-down
Xrf_rdrop  vcc   rfp   vss  rppd w=1u l=14.13u b=0
Xrf_prep   rfg   rfg   rfp   rfp  sg13_lv_pmos w=60u l=0.5u ng=6
Xrf_rs     rfg   rfs   vss  rppd w=1u l=20.16u b=0
Xrf_nsa    rfs   igc   rfm   vss  sg13_lv_nmos w=8u l=0.5u
Xrf_nsb    rfs   igc   rfm   vss  sg13_lv_nmos w=8u l=0.5u
Xrf_nma    rfm   igt   vss   vss  sg13_lv_nmos w=8u l=0.5u
Xrf_nmb    rfm   igt   vss   vss  sg13_lv_nmos w=8u l=0.5u

* vbrf follower, 300 uA at the replica density
* A cascode and a diode replace a drain resistor, so the follower can sink
* milliamps while the decoupling settles.
Xrf_rtop   vcc   vbrf  vss  rppd w=2u l=18.84u b=0
Xrf_pf     rfd   rfg   vbrf  vbrf sg13_lv_pmos w=90u l=0.5u ng=9
Xrf_pc     rfk   rfs   rfd   rfd  sg13_lv_pmos w=30u l=0.5u ng=3
Xrf_nd     rfk   rfk   vss   vss  sg13_lv_nmos w=4u l=0.5u

* vblo replica
Xlo_rdrop  vcc   lop   vss  rppd w=1u l=14.13u b=0
Xlo_prep   log   log   lop   lop  sg13_lv_pmos w=60u l=0.5u ng=6
Xlo_rs     log   los   vss  rppd w=1u l=20.16u b=0
Xlo_nsa    los   igc   lom   vss  sg13_lv_nmos w=8u l=0.5u
Xlo_nsb    los   igc   lom   vss  sg13_lv_nmos w=8u l=0.5u
Xlo_nma    lom   igt   vss   vss  sg13_lv_nmos w=8u l=0.5u
Xlo_nmb    lom   igt   vss   vss  sg13_lv_nmos w=8u l=0.5u

* vblo follower
Xlo_rtop   vcc   vblo  vss  rppd w=2u l=18.84u b=0
Xlo_pf     lod   log   vblo  vblo sg13_lv_pmos w=90u l=0.5u ng=9
Xlo_pc     lok   los   lod   lod  sg13_lv_pmos w=30u l=0.5u ng=3
Xlo_nd     lok   lok   vss   vss  sg13_lv_nmos w=4u l=0.5u

* ------------------------------------------------------------------------------
* Follower base levels
* ------------------------------------------------------------------------------

* vbp, 0.70 V drop
Xbp_rdrop  vcc   bpb   vss  rppd w=1u l=26.97u b=0
Xbp_rs     bpb   bps   vss  rppd w=1u l=62u b=0
Xbp_ns     bps   igc   bpm   vss  sg13_lv_nmos w=8u l=0.5u
Xbp_nm     bpm   igt   vss   vss  sg13_lv_nmos w=8u l=0.5u

* collector drop holds VCE near 1.2 V and the collector under the base
Xbp_rc     vcc   bpc   vss  rppd w=1u l=10.24u b=0
Xbp_q      bpc   bpb   bpe   vss  npn13G2
Xbp_rser   bpe   vbp   vss  rppd w=2u l=1.28u b=0
Xbp_re     bpe   bpt   vss  rppd w=1u l=30.9u b=0
Xbp_nfc    bpt   igc   bpn   vss  sg13_lv_nmos w=8u l=0.5u
Xbp_nfm    bpn   igt   vss   vss  sg13_lv_nmos w=8u l=0.5u

* vbce, same as vbp
Xce_rdrop  vcc   ceb   vss  rppd w=1u l=26.97u b=0
Xce_rs     ceb   ces   vss  rppd w=1u l=62u b=0
Xce_ns     ces   igc   cem   vss  sg13_lv_nmos w=8u l=0.5u
Xce_nm     cem   igt   vss   vss  sg13_lv_nmos w=8u l=0.5u

Xce_rc     vcc   cec   vss  rppd w=1u l=10.24u b=0
Xce_q      cec   ceb   cee   vss  npn13G2
Xce_rser   cee   vbce  vss  rppd w=2u l=1.28u b=0
Xce_re     cee   cet   vss  rppd w=1u l=30.9u b=0
Xce_nfc    cet   igc   cen   vss  sg13_lv_nmos w=8u l=0.5u
Xce_nfm    cen   igt   vss   vss  sg13_lv_nmos w=8u l=0.5u

.ends bias
