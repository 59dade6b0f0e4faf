core_ifb: IF balun differential and common-mode gain, output impedance
* ==============================================================================
* core_ifb.sp   IF balun small-signal gain and port impedance
* ==============================================================================
.include corners/tt.spice
.include bias_standin.spice
.include ../../cells/if_balun.spice
.option method=gear reltol=1e-4

.param adiff=1
.param acm=0
.param aport=0

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vvcc    vcc   0     {vdd}
Vifb    vcc   vcci  0
Xbias   vgt   vgc   vbrf  vblo  vbp   vbce  vcc   0     bias_standin

* ------------------------------------------------------------------------------
* Gilbert output stand-in, 300 ohm a side at VCC - 0.60
* ------------------------------------------------------------------------------
Vinp    sp    0     dc {vdd-0.60} ac {adiff/2+acm}
Vinn    sn    0     dc {vdd-0.60} ac {-adiff/2+acm}
Rinp    sp    inp   300
Rinn    sn    inn   300

* ------------------------------------------------------------------------------
* Device under test, 50 ohm load, test current at the port
* ------------------------------------------------------------------------------
Xifb    inp   inn   ifo   vbce  vgt   vgc   vcci  0     if_balun
Rload   ifo   0     50
Iout    0     ifo   dc 0 ac {aport}

.control
set num_threads=1
op
let idd_balun = i(vifb)*1000
print idd_balun v(xifb.node) v(xifb.cee)

foreach f 200e6 5e9

*   differential gain at the cell pins
  alterparam adiff=1
  alterparam acm=0
  alterparam aport=0
  reset
  ac lin 1 $f $f
  let gdiff_node = db(v(xifb.node)/(v(inp)-v(inn)))
  let gdiff_out  = db(v(ifo)/(v(inp)-v(inn)))
  let icc_ua     = mag(i(vifb))*1e6
  echo "frequency $f"
  print gdiff_node gdiff_out icc_ua

*   common-mode gain
  alterparam adiff=0
  alterparam acm=1
  reset
  ac lin 1 $f $f
  let gcm_out  = db(v(ifo)/v(inp))
  let gcm_node = db(v(xifb.node)/v(inp))
  print gcm_node gcm_out

*   port impedance, 50 ohm load taken out
  alterparam acm=0
  alterparam aport=1
  reset
  ac lin 1 $f $f
  let zport = 1/(1/v(ifo) - 1/50)
  let zport_re = real(zport)
  let zport_im = imag(zport)
  print zport_re zport_im
end
.endc
.end
