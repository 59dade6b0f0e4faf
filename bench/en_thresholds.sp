aboard-mixer en thresholds, enable cell with its supply switches
* ==============================================================================
* en_thresholds.sp   en sweep, pulses and header sequence
* ==============================================================================

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* en runs slowly through 0.2 to 1.2 V (0.25 mV/ns), so the deglitch and the
* sleep sequence move the falling reading by about 10 mV.
.param t_up       = 300n
.param t_top      = 4300n
.param t_down     = 5200n
.param t_bottom   = 9200n
.param t_high     = 9700n
.param t_wake     = 12600n
.param t_low      = 12900n
.param t_sleep    = 17600n
.param tstop      = 18000n
.csparam tstop = {tstop}

* ------------------------------------------------------------------------------
* Supply and en
* ------------------------------------------------------------------------------
* No DC values, because ngspice would start the transient from them
Vcc      vcc  0    pwl(0 0 1n 0 11n {vdd})

* Sweep up and down, high pulses of 0.1 to 2 ns from standby, a wake, low
* pulses of 5 to 50 ns from running, and a sleep
Ven      ens  0    pwl(
+ 0n 0  200n 0  300n 0.2  4300n 1.2  4500n {vdd}  5000n {vdd}
+ 5200n 1.2  9200n 0.2  9300n 0  9800n 0  9800.1n {vdd}  9800.2n 0
+ 10200n 0  10200.1n {vdd}  10200.1n {vdd}  10200.2n 0  10600n 0  10600.1n {vdd}
+ 10600.2n {vdd}  10600.3n 0  11000n 0  11000.1n {vdd}  11000.3n {vdd}  11000.4n 0
+ 11400n 0  11400.1n {vdd}  11400.5n {vdd}  11400.6n 0  11800n 0  11800.1n {vdd}
+ 11801.1n {vdd}  11801.2n 0  12200n 0  12200.1n {vdd}  12202.1n {vdd}  12202.2n 0
+ 12600n 0  12601n {vdd}  13000n {vdd}  13000.1n 0  13005.1n 0  13005.2n {vdd}
+ 13500n {vdd}  13500.1n 0  13510.1n 0  13510.2n {vdd}  14000n {vdd}  14000.1n 0
+ 14015.1n 0  14015.2n {vdd}  14500n {vdd}  14500.1n 0  14520.1n 0  14520.2n {vdd}
+ 15000n {vdd}  15000.1n 0  15025.1n 0  15025.2n {vdd}  15500n {vdd}  15500.1n 0
+ 15530.1n 0  15530.2n {vdd}  16000n {vdd}  16000.1n 0  16035.1n 0  16035.2n {vdd}
+ 16500n {vdd}  16500.1n 0  16540.1n 0  16540.2n {vdd}  17000n {vdd}  17000.1n 0
+ 17050.1n 0  17050.2n {vdd}  17600n {vdd}  17601n 0 )
Ren      ens  en   1k
Cpad_en  en   0    40f

* ------------------------------------------------------------------------------
* Enable cell and supply switches
* ------------------------------------------------------------------------------
Xenable  en hdrb hdrc hdrr hdrk dis vbrf vblo vcc 0                enable
Xsw_bias vcc vcc_bias hdrb dis 0                              supply_switch ng=180
Xsw_rf   vcc vcc_rf   hdrr dis 0                              supply_switch ng=330
Xsw_lo   vcc vcc_lo   hdrc dis 0                              supply_switch ng=220
Xsw_core vcc vcc_core hdrk dis 0                              supply_switch ng=490
Cwire_hdrc hdrc 0  100f
Cwire_hdrr hdrr 0  100f
Cwire_hdrk hdrk 0  100f
Cwire_dis  dis  0  100f

* ------------------------------------------------------------------------------
* Block loads at their running currents, 3.3 V
* ------------------------------------------------------------------------------
Rbias    vcc_bias 0   917
Rrf      vcc_rf   0   500
Rlo      vcc_lo   0   750
Rcore    vcc_core 0   337                                    ; gilbert_core and if_balun

* Base levels as the bias cell would hold them
Vlevel   level 0   2.5
Rbrf     level vbrf   1k
Rblo     level vblo   1k
Cbrf     vbrf  0      42p
Cblo     vblo  0      42p

.control
set num_threads=1
set filetype=binary
save v(ens) v(en) v(vcc) v(hdrb) v(hdrc) v(dis) v(vcc_bias) v(vcc_rf) v(vcc_lo) v(vcc_core) v(vbrf) v(vblo) i(vcc)
tran 0.05n $&tstop 0 2n
write en_thresholds.raw v(ens) v(en) v(vcc) v(hdrb) v(hdrc) v(dis) v(vcc_bias) v(vcc_rf) v(vcc_lo) v(vcc_core) v(vbrf) v(vblo) i(vcc)
.endc
.end
