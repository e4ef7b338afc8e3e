* Corner ff of the locked limits file, with its own supply and temperature
* The kit .spiceinit that CACE copies puts the model folder on the source path.
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.param corner_vdd = 3.6
.temp -40
