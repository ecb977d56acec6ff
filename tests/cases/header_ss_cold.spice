*-----------------------------------------------------------------------------------------------
* header_ss_cold.spice    a corner header: slow, 1.08 V, 0 C
*-----------------------------------------------------------------------------------------------
.lib /pdk/models/cornerMOSlv.lib mos_ss
.lib /pdk/models/cornerRES.lib res_wcs
.lib /pdk/models/cornerCAP.lib cap_wcs
.lib /pdk/models/cornerHBT.lib hbt_wcs
.option seed=1 method=gear reltol=1e-4
.temp 0
.param vdd=1.08
