*-----------------------------------------------------------------------------------------------
* header_without_temp.spice   a corner header with no .temp line
*-----------------------------------------------------------------------------------------------
.lib /pdk/models/cornerMOSlv.lib mos_ss
.lib /pdk/models/cornerHBT.lib hbt_wcs
.option seed=1 method=gear reltol=1e-4
.param vdd=1.08
