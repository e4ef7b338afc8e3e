* load_transient: one 2 us transient of the extracted driver_pair with 45 kOhm on each output

* This is a timing probe for the CI budget, not a signoff bench. Run it from the
* project's root after a signoff run has extracted driver_pair, with
*   PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice time ngspice -b benches/load_transient.sp
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include build/signoff/wien_bridge/netlists/driver_pair.spice

xdut ckp ckn dp dn vdd 0 driver_pair
vdd vdd 0 3.3
vckp ckp 0 pulse(0 3.3 0 1n 1n 999n 2u)
vckn ckn 0 pulse(3.3 0 0 1n 1n 999n 2u)

* 45 kOhm from each output to mid-rail, the size of R_s in series with C_s at f0
rloadp dp middle 45k
rloadn dn middle 45k
vmiddle middle 0 1.65

.control
set num_threads=1
tran 1n 2u
meas tran dp_rise when v(dp)=1.65 rise=1
meas tran dn_fall when v(dn)=1.65 fall=1
.endc
.end
