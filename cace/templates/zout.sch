v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output impedance of both drivers of the extracted driver_pair at f_drive, each output
held low and then high, with the stimulus and measurement of benches/zout.sp.} -420 -300 0 0 0.3 0.3 {}
C {driver_pair.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -120 -20 0 0 {name=p1 lab=ckp}
C {devices/lab_pin.sym} -120 20 0 0 {name=p2 lab=ckn}
C {devices/lab_pin.sym} 120 -20 0 1 {name=p3 lab=dp}
C {devices/lab_pin.sym} 120 20 0 1 {name=p4 lab=dn}
C {devices/lab_pin.sym} 0 -100 0 0 {name=p5 lab=vdd}
C {devices/gnd.sym} 0 100 0 0 {name=l1 lab=0}
C {devices/vsource.sym} -500 0 0 0 {name=vdd value="\{vdd\}"}
C {devices/lab_pin.sym} -500 -30 0 0 {name=p6 lab=vdd}
C {devices/gnd.sym} -500 30 0 0 {name=l2 lab=0}
C {devices/vsource.sym} -400 0 0 0 {name=vckp value=0}
C {devices/lab_pin.sym} -400 -30 0 0 {name=p7 lab=ckp}
C {devices/gnd.sym} -400 30 0 0 {name=l3 lab=0}
C {devices/vsource.sym} -300 0 0 0 {name=vckn value="\{vdd\}"}
C {devices/lab_pin.sym} -300 -30 0 0 {name=p8 lab=ckn}
C {devices/gnd.sym} -300 30 0 0 {name=l4 lab=0}
C {devices/isource.sym} 300 0 0 0 {name=idp value="dc 0 ac 0"}
C {devices/gnd.sym} 300 -30 2 0 {name=l5 lab=0}
C {devices/lab_pin.sym} 300 30 0 1 {name=p9 lab=dp}
C {devices/isource.sym} 400 0 0 0 {name=idn value="dc 0 ac 0"}
C {devices/gnd.sym} 400 -30 2 0 {name=l6 lab=0}
C {devices/lab_pin.sym} 400 30 0 1 {name=p10 lab=dn}
C {devices/code_shown.sym} -420 200 0 0 {name=measure only_toplevel=false value="
.include CACE\{templates\}/corners/CACE\{corner\}.spice
.include CACE\{root\}/build/extracted/driver_pair.spice
.param vdd = \{corner_vdd\}

.control
set num_threads = 1
set wr_singlescale

* Extracted netlist only
let extracted = `head -n 1 CACE\{root\}/build/extracted/driver_pair.spice | grep -c ', extracted by '`
if extracted = 0
  echo cace: build/extracted/driver_pair.spice is not the netlist that signoff extract writes
  quit 1
end

* DP low, DN high
op
alter idp acmag = 1u
ac lin 1 500k 500k
let ohm = mag(v(dp)) / 1u
alter idp acmag = 0
alter idn acmag = 1u
ac lin 1 500k 500k
let ohm = mag(v(dn)) / 1u
alter idn acmag = 0

* DP high, DN low
let supply = @vdd[dc]
alter vckp dc = supply
alter vckn dc = 0
op
alter idp acmag = 1u
ac lin 1 500k 500k
let ohm = mag(v(dp)) / 1u
alter idp acmag = 0
alter idn acmag = 1u
ac lin 1 500k 500k
let ohm = mag(v(dn)) / 1u

* One row of four impedances
let dp_low = ac1.ohm
let dn_high = ac2.ohm
let dp_high = ac3.ohm
let dn_low = ac4.ohm
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data dp_low dn_high dp_high dn_low
.endc
"}
