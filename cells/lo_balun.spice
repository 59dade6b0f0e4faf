* ==============================================================================
* lo_balun.spice   LO single-ended to differential active balun
* ==============================================================================

.subckt lo_balun in outp outn vb vgt vgc vcc vss

* ------------------------------------------------------------------------------
* Termination and base decoupling
* ------------------------------------------------------------------------------
* Q1 takes its base from a tap 25 ohm up the termination. The whole input
* swing on top of the collector swing would forward-bias its base-collector
* junction by more than 0.3 V.
Xterm     in   tap  vss  rppd     w=4u  l=0.58u   b=0   ; 55 ohm, upper part of the 80 ohm
Xtap      tap  vb   vss  rppd     w=8u  l=0.5u    b=0   ; 25 ohm, sets the Q1 base swing
Xdec1     vb   vss       cap_cmim w=75u l=75u   ; 42 pF in all, 3.8 ohm at 1 GHz
Xdec2     vb   vss       cap_cmim w=75u l=75u
Xdec3     vb   vss       cap_cmim w=75u l=75u
Xdec4     vb   vss       cap_cmim w=75u l=75u
Xdec5     vb   vss       cap_cmim w=75u l=75u

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* The load midpoint is bypassed to vcc, so that tail common-mode current at
* the LO frequency does not reach the quad bases.
Xcm       vcc  top  vss  rppd     w=6u  l=2.52u   b=0   ; 120 ohm, rest of the 0.70 V drop with the bias cell tails
Xloadp    top  outp vss  rppd     w=4u  l=0.97u   b=0   ; 80 ohm, quad peak VBC under 0.3 V at -40 C
Xloadn    top  outn vss  rppd     w=4u  l=0.97u   b=0
Xtopdec1  vcc  top       cap_cmim w=75u l=75u   ; 17 pF, load midpoint to vcc
Xtopdec2  vcc  top       cap_cmim w=75u l=75u

* ------------------------------------------------------------------------------
* Pair, driven side
* ------------------------------------------------------------------------------
Xq1a      outn tap  e1a  vss  npn13G2   ; 8 a side at 0.25 mA, low re
Xq1b      outn tap  e1b  vss  npn13G2
Xq1c      outn tap  e1c  vss  npn13G2
Xq1d      outn tap  e1d  vss  npn13G2
Xq1e      outn tap  e1e  vss  npn13G2
Xq1f      outn tap  e1f  vss  npn13G2
Xq1g      outn tap  e1g  vss  npn13G2
Xq1h      outn tap  e1h  vss  npn13G2
Xr1a      e1a  tail vss  rppd     w=8u  l=0.4u    b=0   ; 22 ohm each, ballast only
Xr1b      e1b  tail vss  rppd     w=8u  l=0.4u    b=0
Xr1c      e1c  tail vss  rppd     w=8u  l=0.4u    b=0
Xr1d      e1d  tail vss  rppd     w=8u  l=0.4u    b=0
Xr1e      e1e  tail vss  rppd     w=8u  l=0.4u    b=0
Xr1f      e1f  tail vss  rppd     w=8u  l=0.4u    b=0
Xr1g      e1g  tail vss  rppd     w=8u  l=0.4u    b=0
Xr1h      e1h  tail vss  rppd     w=8u  l=0.4u    b=0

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
Xr2a      e2a  tail vss  rppd     w=8u  l=0.4u    b=0
Xr2b      e2b  tail vss  rppd     w=8u  l=0.4u    b=0
Xr2c      e2c  tail vss  rppd     w=8u  l=0.4u    b=0
Xr2d      e2d  tail vss  rppd     w=8u  l=0.4u    b=0
Xr2e      e2e  tail vss  rppd     w=8u  l=0.4u    b=0
Xr2f      e2f  tail vss  rppd     w=8u  l=0.4u    b=0
Xr2g      e2g  tail vss  rppd     w=8u  l=0.4u    b=0
Xr2h      e2h  tail vss  rppd     w=8u  l=0.4u    b=0

* ------------------------------------------------------------------------------
* Tail, 4 mA
* ------------------------------------------------------------------------------
* As in the rf_balun, the drop holds the cascode drain under 1.3 V to bulk
* at fast_hot (1.40 V with 175 ohm), with its LO ripple on top.
Xdrop     tail cd   vss  rppd     w=4u  l=2.97u   b=0   ; 210 ohm
Xcasc     cd   vgc  cs   vss  sg13_lv_nmos w=320u l=0.5u ng=27   ; 40 units
Xmirror   cs   vgt  vss  vss  sg13_lv_nmos w=320u l=0.5u ng=27   ; 40 units, 4 mA
.ends lo_balun
