* zout: small-signal output impedance of both drivers of driver_pair, each output held low and high

xdut ckp ckn dp dn vdd 0 driver_pair
vdd vdd 0 {vdd}
vckp ckp 0 0
vckn ckn 0 {vdd}
idp 0 dp dc 0 ac 0
idn 0 dn dc 0 ac 0

* Each state prints its DC outputs under the names of the levels we want,
* because a mid-rail output would still give a finite impedance.
.control
* DP low, DN high
op
let dp_low_v = v(dp)
let dn_high_v = v(dn)
print dp_low_v dn_high_v

alter idp acmag = 1u
ac lin 1 500k 500k
let ohm = mag(v(dp)) / 1u
print ohm
alter idp acmag = 0

alter idn acmag = 1u
ac lin 1 500k 500k
let ohm = mag(v(dn)) / 1u
print ohm
alter idn acmag = 0

* DP high, DN low
let supply = @vdd[dc]
alter vckp dc = supply
alter vckn dc = 0
op
let dp_high_v = v(dp)
let dn_low_v = v(dn)
print dp_high_v dn_low_v

alter idp acmag = 1u
ac lin 1 500k 500k
let ohm = mag(v(dp)) / 1u
print ohm
alter idp acmag = 0

alter idn acmag = 1u
ac lin 1 500k 500k
let ohm = mag(v(dn)) / 1u
print ohm
.endc
.end
