* ==============================================================================
* rf_balun.spice   RF single-ended to differential active balun
* ==============================================================================

.subckt rf_balun in outp outn vb vgt vgc vcc vss

* ------------------------------------------------------------------------------
* Termination and base decoupling
* ------------------------------------------------------------------------------
Xterm     in   vb   vss  rppd     w=3u  l=0.66u   b=0   ; 80 ohm, S11 floor
Xdec1     vb   vss       cap_cmim w=75u l=75u   ; 42 pF in all, 3.8 ohm at 1 GHz
Xdec2     vb   vss       cap_cmim w=75u l=75u
Xdec3     vb   vss       cap_cmim w=75u l=75u
Xdec4     vb   vss       cap_cmim w=75u l=75u
Xdec5     vb   vss       cap_cmim w=75u l=75u

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* The load drop is 0.68 V at tt, 65 mV less than the vbrf drop, because the
* bias current and rppd spreads move the two apart. The reference-side VCB
* then stays at 30 mV or more at ss, 3.0 V, -40 C with fast passives.
Xcm       vcc  top  vss  rppd     w=8u  l=1.20u   b=0   ; 48 ohm, rest of the drop
Xloadp    top  outp vss  rppd     w=4u  l=1.43u   b=0   ; 110 ohm, 13 dB over 25 ohm a side
Xloadn    top  outn vss  rppd     w=4u  l=1.43u   b=0

* ------------------------------------------------------------------------------
* Pair, driven side
* ------------------------------------------------------------------------------
Xq1a      outn in   e1a  vss  npn13G2   ; 8 a side at 0.38 mA, halves rb noise
Xq1b      outn in   e1b  vss  npn13G2
Xq1c      outn in   e1c  vss  npn13G2
Xq1d      outn in   e1d  vss  npn13G2
Xq1e      outn in   e1e  vss  npn13G2
Xq1f      outn in   e1f  vss  npn13G2
Xq1g      outn in   e1g  vss  npn13G2
Xq1h      outn in   e1h  vss  npn13G2
Xr1a      e1a  tail vss  rppd     w=3u  l=0.66u   b=0   ; 80 ohm each, 10 ohm a side
Xr1b      e1b  tail vss  rppd     w=3u  l=0.66u   b=0
Xr1c      e1c  tail vss  rppd     w=3u  l=0.66u   b=0
Xr1d      e1d  tail vss  rppd     w=3u  l=0.66u   b=0
Xr1e      e1e  tail vss  rppd     w=3u  l=0.66u   b=0
Xr1f      e1f  tail vss  rppd     w=3u  l=0.66u   b=0
Xr1g      e1g  tail vss  rppd     w=3u  l=0.66u   b=0
Xr1h      e1h  tail vss  rppd     w=3u  l=0.66u   b=0

* ------------------------------------------------------------------------------
* Pair, reference side
* ------------------------------------------------------------------------------
Xq2a      outp vb   e2a  vss  npn13G2
Xq2b      outp vb   e2b  vss  npn13G2
Xq2c      outp vb   e2c  vss  npn13G2
Xq2d      outp vb   e2d  vss  npn13G2
Xq2e      outp vb   e2e  vss  npn13G2
Xq2f      outp vb   e2f  vss  npn13G2
Xq2g      outp vb   e2g  vss  npn13G2
Xq2h      outp vb   e2h  vss  npn13G2
Xr2a      e2a  tail vss  rppd     w=3u  l=0.66u   b=0
Xr2b      e2b  tail vss  rppd     w=3u  l=0.66u   b=0
Xr2c      e2c  tail vss  rppd     w=3u  l=0.66u   b=0
Xr2d      e2d  tail vss  rppd     w=3u  l=0.66u   b=0
Xr2e      e2e  tail vss  rppd     w=3u  l=0.66u   b=0
Xr2f      e2f  tail vss  rppd     w=3u  l=0.66u   b=0
Xr2g      e2g  tail vss  rppd     w=3u  l=0.66u   b=0
Xr2h      e2h  tail vss  rppd     w=3u  l=0.66u   b=0

* ------------------------------------------------------------------------------
* Tail, 6 mA
* ------------------------------------------------------------------------------
* The drop takes the supply range above the cascode, so its drain stays
* under 1.3 V to bulk at fast_hot (1.44 V with 100 ohm) and keeps 0.17 V of
* VDS at slow_cold.
Xdrop     tail cd   vss  rppd     w=6u  l=2.73u   b=0   ; 130 ohm
Xcasc     cd   vgc  cs   vss  sg13_lv_nmos w=480u l=0.5u ng=40   ; 60 units
Xmirror   cs   vgt  vss  vss  sg13_lv_nmos w=480u l=0.5u ng=40   ; 60 units, 6 mA
.ends rf_balun
