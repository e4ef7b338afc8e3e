* Corner ss of the locked limits file, with its own supply and temperature
* The kit .spiceinit that CACE copies puts the model folder on the source path.
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.param corner_vdd = 3.0
.temp 85
