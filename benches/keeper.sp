* keeper: one bitcell against a keeper held fully on, and the trip point of the sense inverter

* The sizes are those of cavlet/rom/bitcell.py and cavlet/rom/sense.py. signoff
* runs only decks that hold the cell, so the ROM stands beside the devices with
* its clock stopped low.
xdut 0 0 0 0 0 q3 q2 q1 q0 vdd 0 trim_rom
vdd vdd 0 {vdd}
xcell line vdd 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xkeeper line 0 vdd vdd sg13_hv_pmos w=0.3u l=4u ng=1 m=1

* The same pair with the line forced, for their currents at the trip point
vforced forced 0 0
xcell_forced forced vdd 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
vkeeper_drain keeper_drain 0 0
xkeeper_forced keeper_drain 0 vdd vdd sg13_hv_pmos w=0.3u l=4u ng=1 m=1

* A pmos of minimum length, for the hand check of the keeper's current
vshort_drain short_drain 0 0
xshort short_drain 0 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1

* Sense inverter
vin in 0 0
xsense_p out in vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 m=1
xsense_n out in 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1

.csparam supply = {vdd}

.control
set num_threads=1

* Trip point, where the output crosses the input
dc vin 0 $&supply 1m
meas dc trip_v when v(out)=v(in)
set trip = $&trip_v

* Line with the keeper fully on, and both currents at the trip point
alter vforced dc = $trip
alter vkeeper_drain dc = $trip
alter vshort_drain dc = $trip
op
let line_v = v(line)
let margin_v = $trip - line_v
let cell_ua = -1e6 * i(vforced)
let keeper_ua = 1e6 * i(vkeeper_drain)
let short_ua = 1e6 * i(vshort_drain)
let ratio = cell_ua / keeper_ua
print line_v margin_v cell_ua keeper_ua short_ua ratio
.endc
.end
