* read: all 16 words of trim_rom in sequence at a 1 MHz read clock, each address moved just after its rising edge

xdut a3 a2 a1 a0 clk q3 q2 q1 q0 vdd 0 trim_rom
vdd vdd 0 {vdd}

* Clock, low for the first half of each period, with 17 rising edges. Read k
* starts at rising edge k and its outputs are sampled just before edge k + 1.
.param period = 1u
.param edge = 1n
.param first_edge = {period / 2}
vclk clk 0 pulse(0 {vdd} {first_edge} {edge} {edge} {period / 2 - edge} {period})

* Address, counting up from 0. Each bit toggles the hold time after a rising
* edge, as the ROM datasheet allows, so address k + 1 arrives while word k is
* being read and an address latch that does not hold lets it through.
.param hold = 2n
va0 a0 0 pulse(0 {vdd} {first_edge + hold} {edge} {edge} {period - edge} {2 * period})
va1 a1 0 pulse(0 {vdd} {first_edge + period + hold} {edge} {edge} {2 * period - edge} {4 * period})
va2 a2 0 pulse(0 {vdd} {first_edge + 3 * period + hold} {edge} {edge} {4 * period - edge} {8 * period})
va3 a3 0 pulse(0 {vdd} {first_edge + 7 * period + hold} {edge} {edge} {8 * period - edge} {16 * period})

* Sixteen whole cycles from the first rising edge carry the energy
.param last_edge = {first_edge + 16 * period}
.param stop = {last_edge + 10n}
.csparam first_edge = {first_edge}
.csparam last_edge = {last_edge}
.csparam supply = {vdd}

* Gear integration keeps the supply current from ringing after the edges. The
* step is 10 ns outside the edges, which the breakpoints refine.
.option method = gear
.tran 10n {stop}

.control
set num_threads=1
run

* Energy per word
meas tran charge integ i(vdd) from=$&first_edge to=$&last_edge
let energy_pj = -1e12 * charge * $&supply / 16
print energy_pj

* Outputs and clock for benches/read_check.py, on the 10 ns grid
linearize v(clk) v(q3) v(q2) v(q1) v(q0)
set wr_singlescale
set wr_vecnames
wrdata read.data v(clk) v(q3) v(q2) v(q1) v(q0)
.endc
.end
