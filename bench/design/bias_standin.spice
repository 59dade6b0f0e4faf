* ==============================================================================
* bias_standin.spice   ideal bias for single-block design benches
* ==============================================================================
* Design benches only. The signoff benches use the bias cell.

.subckt bias_standin vgt vgc vbrf vblo vbp vbce vcc vss

* mirror and cascode gates, 100 uA unit
Iunit  vcc vgt   100u
Xunit  vgt vgt vss vss sg13_lv_nmos w=8u l=0.5u
Icasc  vcc vgc   100u
Xcasc  vgc vgc vss vss sg13_lv_nmos w=1.6u l=0.5u

* base levels from VCC
* VBE of 1 mA a device: 0.87 V at 27 C, -1.05 mV/K
Bbrf   vbrf vss  V = v(vcc,vss) - 0.74
Bblo   vblo vss  V = v(vcc,vss) - 0.74
Bbp    vbp  vss  V = v(vcc,vss) - 0.70 - (0.87 - 1.05m*(temper-27))
Bbce   vbce vss  V = v(vcc,vss) - 0.70 - (0.87 - 1.05m*(temper-27))
.ends bias_standin
