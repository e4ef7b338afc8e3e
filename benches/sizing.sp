* sizing: first estimates for trim_rom from two reads of address 11

* Address 11 holds 0000 in the committed contents, so every output reads a 0 and
* its row, which holds seven of the eight vias of row 5, discharges seven bit lines.
xdut a3 a2 a1 a0 clk q3 q2 q1 q0 vdd 0 trim_rom
vdd vdd 0 {vdd}
va3 a3 0 {vdd}
va2 a2 0 0
va1 a1 0 {vdd}
va0 a0 0 {vdd}

* Two cycles of a 1 MHz clock, each low for its first half
.param period = 1u
.param edge = 1n
vclk clk 0 pwl(0 0 {period / 2} 0 {period / 2 + edge} {vdd} {period} {vdd} {period + edge} 0
+ {1.5 * period} 0 {1.5 * period + edge} {vdd} {2 * period} {vdd} {2 * period + edge} 0)

* Windows: the second read starts from the bit lines as the precharge leaves them
.param stop = {3 * period}
.csparam cycle_start = {period}
.csparam second_edge = {1.5 * period}
.csparam cycle_end = {2 * period}
.csparam half_vdd = {vdd / 2}
.csparam upper = {0.9 * vdd}
.csparam supply = {vdd}

* Gear integration, as the trapezoidal rule leaves the supply current ringing after the edges
.option method = gear
.tran 1n {stop}

.control
set num_threads=1
run

* Second read and its energy. Bit line 1 carries D0 of address 11.
meas tran word_line_ns trig v(clk) val=$&half_vdd rise=2 targ v(xdut.wl[5]) val=$&half_vdd rise=1 td=$&second_edge
meas tran discharge_ns trig v(clk) val=$&half_vdd rise=2 targ v(xdut.s[0]) val=$&half_vdd fall=1 td=$&second_edge
meas tran fall_ns trig v(xdut.bl[1]) val=$&upper fall=1 td=$&second_edge targ v(xdut.bl[1]) val=$&half_vdd fall=1 td=$&second_edge
meas tran output_ns trig v(clk) val=$&half_vdd rise=2 targ v(q0) val=$&half_vdd fall=1 td=$&second_edge
meas tran charge integ i(vdd) from=$&cycle_start to=$&cycle_end
let word_line_ns = 1e9 * word_line_ns
let discharge_ns = 1e9 * discharge_ns
let fall_ns = 1e9 * fall_ns
let output_ns = 1e9 * output_ns
let energy_pj = -1e12 * charge * $&supply
print word_line_ns discharge_ns fall_ns output_ns energy_pj
.endc
.end
