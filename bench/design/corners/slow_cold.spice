* ==============================================================================
* slow_cold.spice   models and conditions, slow_cold corner
* ==============================================================================
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.temp -40
.param vdd=3.0
