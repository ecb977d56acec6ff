*-----------------------------------------------------------------------------------------------
* header_two_temps.spice  a corner header with two .temp lines
*-----------------------------------------------------------------------------------------------
.lib /pdk/models/cornerMOSlv.lib mos_ss
.lib /pdk/models/cornerHBT.lib hbt_wcs
.option seed=1 method=gear reltol=1e-4
.temp 0
.param vdd=1.08
.temp 85
