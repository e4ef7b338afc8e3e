* ron: on-resistance times width of sg13_hv_nmos and sg13_hv_pmos at ss, 3.0 V, 85 C

* Run from the project's root with
*   PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice ngspice -b benches/ron.sp
* The kit's .spiceinit finds the OSDI models and the model folder through $PDK,
* so PDK must name this kit even in a shell set up for another.
* For tt, load mos_tt and set .temp 27 and vdd=3.3.
.lib cornerMOShv.lib mos_ss
.temp 85
.param vdd=3.0 vds=50m

* Each device is one finger of the last driver stage, so the result scales
* directly to its 200 um nmos and 600 um pmos.
vgn gn 0 {vdd}
vdn dn 0 {vds}
xn dn gn 0 0 sg13_hv_nmos w=25u l=0.45u ng=1

vgp gp 0 {-vdd}
vdp dp 0 {-vds}
xp dp gp 0 0 sg13_hv_pmos w=37.5u l=0.4u ng=1

.control
* The kit's .spiceinit leaves ngspice at its default of two threads.
set num_threads=1
op

let nmos_kohm_um = v(dn) / abs(i(vdn)) * 25 / 1k
let pmos_kohm_um = -v(dp) / abs(i(vdp)) * 37.5 / 1k
print nmos_kohm_um pmos_kohm_um
.endc
.end
