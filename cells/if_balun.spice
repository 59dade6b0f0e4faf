* ==============================================================================
* if_balun.spice   push-pull output balun to 50 ohm IF
* ==============================================================================

.subckt if_balun inp inn out vbce vgt vgc dis vcc vss

* ------------------------------------------------------------------------------
* Input clamp
* ------------------------------------------------------------------------------
* The diodes hold the Gilbert outputs within one VBE of each other, so the
* CC and CE stages stay under BVCEO when the Gilbert cell limits (RF 0 dBm).
* They stay off at the normal swing (0.45 V peak differential at RF -18 dBm).
Xdpa    inp   inp   inn   vss npn13G2
Xdna    inn   inn   inp   vss npn13G2

* ------------------------------------------------------------------------------
* CC stage
* ------------------------------------------------------------------------------
Xrcc    vcc   ccol  vss rppd w=10u l=3.23u b=0    ; 91 ohm, 0.5 V drop
Xccb1   vcc   ccol  cap_cmim w=75u l=75u          ; 4 x 8.4 pF, holds ccol when the push-pull leaves balance
Xccb2   vcc   ccol  cap_cmim w=75u l=75u
Xccb3   vcc   ccol  cap_cmim w=75u l=75u
Xccb4   vcc   ccol  cap_cmim w=75u l=75u
Xq1a    ccol  inp   node  vss npn13G2             ; 4 x 1.4 mA
Xq1b    ccol  inp   node  vss npn13G2
Xq1c    ccol  inp   node  vss npn13G2
Xq1d    ccol  inp   node  vss npn13G2

* ------------------------------------------------------------------------------
* CE stage
* ------------------------------------------------------------------------------
* The CE base takes about 0.3 of the inn swing from a capacitive divider and
* the degeneration is cut in proportion, so the collector-base swing is 1.3
* times the IF node swing instead of twice. rin delays the base drive by the
* phase that the degeneration capacitor advances it.
Xcin    inn   cin   cap_cmim w=20u l=20u          ; 0.6 pF
Xrin    cin   ceb   vss rppd w=1u l=1.40u b=0     ; 400 ohm
Xcsh    ceb   vss   cap_cmim w=28.28u l=28.28u    ; 1.2 pF
Xrbce   vbce  ceb   vss rppd w=1u l=9.35u b=0     ; 2.5 kohm, 25 mV base current drop
Xq2a    node  ceb   cee   vss npn13G2             ; 4 x 1.4 mA
Xq2b    node  ceb   cee   vss npn13G2
Xq2c    node  ceb   cee   vss npn13G2
Xq2d    node  ceb   cee   vss npn13G2

* ------------------------------------------------------------------------------
* AC-only degeneration
* ------------------------------------------------------------------------------
* Degeneration plus 1/gm matches the divider's share of the series resistor
* plus the 50 ohm load, so the CC current stays constant.
Xrdeg   cee   dega  vss rppd w=20u l=0.4u b=0     ; 8.7 ohm
Xcdeg1  dega  vss   cap_cmim w=75u l=75u          ; 10 x 8.4 pF, 9.5 ohm at 200 MHz
Xcdeg2  dega  vss   cap_cmim w=75u l=75u
Xcdeg3  dega  vss   cap_cmim w=75u l=75u
Xcdeg4  dega  vss   cap_cmim w=75u l=75u
Xcdeg5  dega  vss   cap_cmim w=75u l=75u
Xcdeg6  dega  vss   cap_cmim w=75u l=75u
Xcdeg7  dega  vss   cap_cmim w=75u l=75u
Xcdeg8  dega  vss   cap_cmim w=75u l=75u
Xcdeg9  dega  vss   cap_cmim w=75u l=75u
Xcdeg10 dega  vss   cap_cmim w=75u l=75u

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

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* With dis high the IF node and the DC block discharge within a 300 ns sleep,
* so a wake after a short sleep starts with the CC emitter low, as from
* settled standby. Held at 1.1 V instead, the node is pulled down by the CE
* sink as the bias wakes, before the core rail has lifted the CC base.
Xkif    node  dis   vss   vss sg13_hv_nmos w=4u l=0.45u   ; off while running, a few fF on the IF node
.ends if_balun
