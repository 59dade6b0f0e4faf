* ==============================================================================
* fast_hot.spice   models and conditions, fast_hot corner
* ==============================================================================
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerHBT.lib hbt_bcs
.temp 85
.param vdd=3.6
