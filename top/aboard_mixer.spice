* ==============================================================================
* aboard_mixer.spice   top level, blocks with pad and wire estimates
* ==============================================================================

.subckt aboard_mixer rf lo if en vcc vss

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* Headers at 0.5 mm per mA of the block's tt current, so the rails drop alike.
* The if_balun shares the core's rail: on a rail of its own that rose ahead
* of the Gilbert outputs, its CC stage took 3.2 V VCE on a wake. The enable
* cell turns the chain headers on in the order LO (hdrc), RF (hdrr), core
* (hdrk), and off together.
Xenable     en hdrb hdrc hdrr hdrk dis vbrf vblo vcc vss          enable
Xsw_bias    vcc vcc_bias hdrb dis vss                             supply_switch ng=180
Xsw_rf      vcc vcc_rf   hdrr dis vss                             supply_switch ng=330
Xsw_lo      vcc vcc_lo   hdrc dis vss                             supply_switch ng=220
Xsw_core    vcc vcc_core hdrk dis vss                             supply_switch ng=490

* ------------------------------------------------------------------------------
* Signal path
* ------------------------------------------------------------------------------
Xrf_match   rf    rf_in   vss                                     rf_match
Xrf_balun   rf_in rf_p rf_n vbrf vgt vgc vcc_rf vss               rf_balun
Xlo_match   lo    lo_in   vss                                     lo_match
Xlo_balun   lo_in lo_p lo_n vblo vgt vgc vcc_lo vss               lo_balun
Xcore       rf_p rf_n lo_p lo_n if_p if_n vbp vgt vgc vcc_core vss gilbert_core
Xif_balun   if_p if_n if vbce vgt vgc dis vcc_core vss             if_balun
Xbias       vgt vgc vbrf vblo vbp vbce vcc_bias vss               bias

* ------------------------------------------------------------------------------
* Pad estimates
* ------------------------------------------------------------------------------
Cpad_rf     rf    vss  40f
Cpad_lo     lo    vss  40f
Cpad_if     if    vss  40f
Cpad_en     en    vss  40f
Cpad_vcc    vcc   vss  40f

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
* These nets run between blocks, so they stay when a block is simulated from
* its extracted layout.
Cwire_rfp   rf_p  vss  15f
Cwire_rfn   rf_n  vss  15f
Cwire_lop   lo_p  vss  20f
Cwire_lon   lo_n  vss  20f
Cwire_ifp   if_p  vss  10f
Cwire_ifn   if_n  vss  10f
Cwire_vgt   vgt   vss  50f
Cwire_vgc   vgc   vss  50f
Cwire_hdrc  hdrc  vss  100f
Cwire_hdrr  hdrr  vss  100f
Cwire_hdrk  hdrk  vss  100f
Cwire_dis   dis   vss  100f
.ends aboard_mixer
