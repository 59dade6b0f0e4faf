* ==============================================================================
* supply_switch.spice   sg13_hv header, rail decoupling and pull-down
* ==============================================================================

* ng sets the header width in 10 um fingers, 0.5 mm per mA of the block's
* tt current, so every rail drops the same 11 mV at tt.
.subckt supply_switch vcc vccs sw dis vss ng=200

* ------------------------------------------------------------------------------
* Header
* ------------------------------------------------------------------------------
Xhdr      vccs sw   vcc  vcc  sg13_hv_pmos w={ng*10u} l=0.45u ng={ng}   ; 5.3 ohm mm at tt

* ------------------------------------------------------------------------------
* Rail decoupling, 25 pF
* ------------------------------------------------------------------------------
Xdec1     vccs vss       cap_cmim w=75u l=75u
Xdec2     vccs vss       cap_cmim w=75u l=75u
Xdec3     vccs vss       cap_cmim w=75u l=75u

* ------------------------------------------------------------------------------
* Pull-down
* ------------------------------------------------------------------------------
* Short enough to empty the rail in tens of ns, weak enough that its
* saturation current of a few mA leaves the rail's own stacks room to collapse.
Xdis      vccs dis  vss  vss  sg13_hv_nmos w=10u l=0.45u
.ends supply_switch
