* ==============================================================================
* bias_load.spice   tail gate and base level loads for bias benches
* ==============================================================================

.subckt bias_load vgt vgc vbrf vblo vbp vbce vcc vss

* ------------------------------------------------------------------------------
* Tails
* ------------------------------------------------------------------------------

* 198 unit tails lumped in one pair, drains to their own supply
Xtails_c   tdrain vgc tmid vss sg13_lv_nmos w=8u l=0.5u m=198
Xtails_m   tmid   vgt vss  vss sg13_lv_nmos w=8u l=0.5u m=198
Rtails     tsup   tdrain 100
Vtails     tsup   vss    {vdd}

* two measured units, tops at 0.44 V and 1.3 V
Xlow_c     lowtop vgc lowmid vss sg13_lv_nmos w=8u l=0.5u
Xlow_m     lowmid vgt vss    vss sg13_lv_nmos w=8u l=0.5u
Vlow       lowtop vss 0.44
Xhigh_c    hightop vgc highmid vss sg13_lv_nmos w=8u l=0.5u
Xhigh_m    highmid vgt vss     vss sg13_lv_nmos w=8u l=0.5u
Vhigh      hightop vss 1.3

* ------------------------------------------------------------------------------
* Base levels
* ------------------------------------------------------------------------------

* balun decoupling as drawn in the balun cells, base currents of the pairs
Crf        vbrf vss 42p
Irf        vbrf vss 10u
Clo        vblo vss 42p
Ilo        vblo vss 10u

* RF pair and IF CE base feeds, load-side decoupling
Cbp        vbp  vss 5p
Ibp        vbp  vss 20u
Cbce       vbce vss 5p
Ibce       vbce vss 60u
.ends bias_load
