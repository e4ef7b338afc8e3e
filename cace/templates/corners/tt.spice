* Corner tt of the locked limits file, with its own supply and temperature
* The kit .spiceinit that CACE copies puts the model folder on the source path.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param corner_vdd = 3.3
.temp 27
