* ==============================================================================
* aboard_mixer.spice   top level, blocks with pad and wire estimates
* ==============================================================================

.subckt aboard_mixer rf lo if en vcc vss

* ------------------------------------------------------------------------------
* Signal path
* ------------------------------------------------------------------------------
Xrf_match   rf    rf_in   vss                                    rf_match
Xrf_balun   rf_in rf_p rf_n vbrf vgt vgc vcc vss                 rf_balun
Xlo_match   lo    lo_in   vss                                    lo_match
Xlo_balun   lo_in lo_p lo_n vblo vgt vgc vcc vss                 lo_balun
Xcore       rf_p rf_n lo_p lo_n if_p if_n vbp vgt vgc vcc vss    gilbert_core
Xif_balun   if_p if_n if vbce vgt vgc vcc vss                    if_balun
Xbias       vgt vgc vbrf vblo vbp vbce en vcc vss                bias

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
.ends aboard_mixer
