* ==============================================================================
* if_balun.spice   push-pull output balun to 50 ohm IF
* ==============================================================================

.subckt if_balun inp inn out vbce vgt vgc vcc vss

* ------------------------------------------------------------------------------
* CC stage
* ------------------------------------------------------------------------------
Xrcc    vcc   ccol  vss rppd w=10u l=2.55u b=0    ; 73 ohm, 0.4 V drop for VCE headroom
Xq1a    ccol  inp   node  vss npn13G2             ; 4 x 1.4 mA
Xq1b    ccol  inp   node  vss npn13G2
Xq1c    ccol  inp   node  vss npn13G2
Xq1d    ccol  inp   node  vss npn13G2

* ------------------------------------------------------------------------------
* CE stage
* ------------------------------------------------------------------------------
Xcin    inn   ceb   cap_cmim w=75u l=75u          ; 8.4 pF, 2 deg at 200 MHz
Xrbce   vbce  ceb   vss rppd w=1u l=9.35u b=0     ; 2.5 kohm, 25 mV base current drop
Xq2a    node  ceb   cee   vss npn13G2             ; 4 x 1.4 mA
Xq2b    node  ceb   cee   vss npn13G2
Xq2c    node  ceb   cee   vss npn13G2
Xq2d    node  ceb   cee   vss npn13G2

* ------------------------------------------------------------------------------
* AC-only degeneration
* ------------------------------------------------------------------------------
* Degeneration plus 1/gm matches the series resistor plus the 50 ohm load, so
* the CC current stays constant. The capacitor equals the DC block, so both
* branches of that balance keep the same phase at 200 MHz.
Xrdeg   cee   dega  vss rppd w=6u l=1.6u b=0      ; 81 ohm
Xcdeg1  dega  vss   cap_cmim w=75u l=75u          ; 5 x 8.4 pF, 19 ohm at 200 MHz
Xcdeg2  dega  vss   cap_cmim w=75u l=75u
Xcdeg3  dega  vss   cap_cmim w=75u l=75u
Xcdeg4  dega  vss   cap_cmim w=75u l=75u
Xcdeg5  dega  vss   cap_cmim w=75u l=75u

* ------------------------------------------------------------------------------
* CE sink, 6 mA
* ------------------------------------------------------------------------------
Xmt     tail  vgt  vss   vss sg13_lv_nmos w=480u l=0.5u ng=60   ; 60 units
Xmc     cee   vgc  tail  vss sg13_lv_nmos w=480u l=0.5u ng=60

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
Xrser   node  pad   vss rppd w=10u l=1.1u b=0     ; 36 ohm, CC output adds 14 ohm
Xcout1  pad   out   cap_cmim w=75u l=75u          ; 5 x 8.4 pF DC block
Xcout2  pad   out   cap_cmim w=75u l=75u
Xcout3  pad   out   cap_cmim w=75u l=75u
Xcout4  pad   out   cap_cmim w=75u l=75u
Xcout5  pad   out   cap_cmim w=75u l=75u

.ends if_balun
