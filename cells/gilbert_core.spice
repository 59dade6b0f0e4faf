* ==============================================================================
* gilbert_core.spice   double-balanced Gilbert cell, degenerated RF pair
* ==============================================================================

.subckt gilbert_core rfp rfn lop lon outp outn vbp vgt vgc vcc vss

* ------------------------------------------------------------------------------
* RF input coupling and base bias
* ------------------------------------------------------------------------------
Xccp    rfp   bp    cap_cmim w=52u l=52u          ; 4 pF, 40 ohm at 1 GHz
Xccn    rfn   bn    cap_cmim w=52u l=52u
Xrbp    vbp   bp    vss rppd w=1u l=7.5u b=0      ; 2 kohm, 8 mV base current drop
Xrbn    vbp   bn    vss rppd w=1u l=7.5u b=0

* ------------------------------------------------------------------------------
* RF pair
* ------------------------------------------------------------------------------
Xq1a    cp    bp    ep    vss npn13G2             ; 4 x 0.5 mA a side, for matching
Xq1b    cp    bp    ep    vss npn13G2
Xq1c    cp    bp    ep    vss npn13G2
Xq1d    cp    bp    ep    vss npn13G2
Xq2a    cn    bn    en    vss npn13G2
Xq2b    cn    bn    en    vss npn13G2
Xq2c    cn    bn    en    vss npn13G2
Xq2d    cn    bn    en    vss npn13G2

* The degeneration bridges the two emitters and carries no DC, so the sinks
* keep their 0.44 V at 3.0 V and -40 C.
Xrdeg   ep    en    vss rppd w=4u l=2.35u b=0     ; 170 ohm, 85 ohm a side

* ------------------------------------------------------------------------------
* Emitter sinks, 2 mA each
* ------------------------------------------------------------------------------
* The cascode drain capacitance bypasses the degeneration at 8 GHz. The
* cascode is 3/4 of the mirror width to flatten the gain, and smaller still
* would starve the mirror of drain voltage.
Xmtp    tp    vgt  vss   vss sg13_lv_nmos w=160u l=0.5u ng=20   ; 20 units
Xmcp    ep    vgc  tp    vss sg13_lv_nmos w=120u l=0.5u ng=15
Xmtn    tn    vgt  vss   vss sg13_lv_nmos w=160u l=0.5u ng=20
Xmcn    en    vgc  tn    vss sg13_lv_nmos w=120u l=0.5u ng=15

* ------------------------------------------------------------------------------
* Switching quad
* ------------------------------------------------------------------------------
Xq3a    outp  lop   cp    vss npn13G2             ; 2 instances a device, for matching
Xq3b    outp  lop   cp    vss npn13G2
Xq4a    outn  lon   cp    vss npn13G2
Xq4b    outn  lon   cp    vss npn13G2
Xq5a    outn  lop   cn    vss npn13G2
Xq5b    outn  lop   cn    vss npn13G2
Xq6a    outp  lon   cn    vss npn13G2
Xq6b    outp  lon   cn    vss npn13G2

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
Xrlp    vcc   outp  vss rppd w=4u l=4.5u b=0      ; 310 ohm, 0.56 V drop
Xrln    vcc   outn  vss rppd w=4u l=4.5u b=0
Xclp    vcc   outp  cap_cmim w=22u l=22u          ; 0.73 pF, pole near 0.7 GHz
Xcln    vcc   outn  cap_cmim w=22u l=22u

.ends gilbert_core
