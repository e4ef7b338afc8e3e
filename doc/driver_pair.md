# Driver pair

Each half of the bridge is driven by a chain of four inverters, so that the bridge sees a square wave from a source of a few ohms. driver_pair holds the two chains, one for CKP to DP and one for CKN to DN. `cavlet/driver_pair.py` draws it, and `xschem/driver_pair.sch` and `xschem/driver_chain.sch` are its schematic. Four inversions keep DP in phase with CKP. The first stage is small, so the block is an ordinary load for the clock logic, and each stage is about five times wider than the one before.

| stage | nmos width | nmos fingers | pmos width | pmos fingers |
|---|---|---|---|---|
| 1 | 1.3 µm | 1 | 3.9 µm | 1 |
| 2 | 7 µm | 1 | 21 µm | 1 |
| 3 | 37 µm | 2 | 111 µm | 4 |
| 4 | 200 µm | 8 | 600 µm | 16 |

All devices are sg13_hv_nmos at L = 0.45 µm and sg13_hv_pmos at L = 0.40 µm, the minimum lengths. The two chains are one cell, and the N chain is its mirror image about the block's vertical axis.

## Fingers

Magic extracts every finger as a device of its own, and a transient's run time grows with the device count (design review finding DR3). We therefore make the fingers as wide as the chain's height allows. The chain has to fit beside the resistor array, whose strip is 75.6 µm high, and it has two rows of devices in it. A row with taps on one side only could not be wider than about 19 µm, because latch-up rules LU.a and LU.b allow at most 20 µm from any diffusion to its tap. So each row has a tap on both ends of its fingers, and the fingers of the last stage are 25 µm (nmos) and 37.5 µm (pmos). The whole pair then extracts to 68 devices.

These fingers are wider than the 10 µm that the kit's model file gives as the valid range of W. We checked what that costs with `benches/ron.sp` at ss. One 10 µm finger gives an R_on·W of 1.918 kΩ·µm (nmos) and 7.272 kΩ·µm (pmos), against 1.899 and 7.365 for our fingers, which is 1.0 % and 1.3 % apart.

## Layout

Each chain sits in its own p+ substrate ring. The pmos row is at the bottom, inside an NWell with a closed n+ ring. The nmos row is above it and drawn upside down, so that the gates of both rows face a band in the middle. The middle band holds the gate straps, the top side of the n+ ring and a p+ strip that joins the sides of the outer ring. The stages run from the outer edge of the block towards the axis, so CKP enters at the left edge and DP leaves next to the resistor array.

Every device comes from the `hv_mos` primitive in `cavlet/primitives.py`. It places the kit's PCell, joins the gates with a poly bar and a Metal1 strap on one end of the fingers, and runs the drains out over that strap on Metal2. The sources run out the other way on Metal1 and Metal2. Each source and drain strap carries a column of Via1 along its finger, so both metals carry the current. In the middle band one Metal2 bus per stage joins the drains of both rows and carries the output on to the gate straps of the next stage, where it lands through Via1. In each stage the nmos is aligned to the right end of the pmos, which keeps both drains of the last stage close to the output.

The supplies run under and over the chains. VDD is a Metal2 strap under both chains, which the pmos source straps reach directly. VSS is a Metal3 strap under the chains that continues up over each chain as two plates. The nmos source straps reach those plates through columns of Via2. Each chain has two plates rather than one because Metal3 wider than 30 µm would need slits (Slt.c). In the whole block the two straps pass under the resistor array, between the chains.

| part | size |
|---|---|
| one chain with its rings | 32.86 µm × 70.85 µm |
| driver_pair with its supply straps | 226.16 µm × 76.85 µm |
| chain inner edge | 36 µm from the axis |

## Ports

| port | layer | place |
|---|---|---|
| CKP | Metal2 | left edge |
| CKN | Metal2 | right edge |
| DP | Metal2 | 33 µm left of the axis, under the DP pin of wien_core |
| DN | Metal2 | 33 µm right of the axis, under the DN pin of wien_core |
| VDD | Metal2 | on the axis, bottom strap |
| VSS | Metal3 | on the axis, bottom strap |

## Impedance bench

`benches/zout.sp` holds the inputs static and puts a 1 µA AC current into one output at a time at 500 kHz. It does that for DP low with DN high, and again for DP high with DN low, so it prints four values of `ohm`, one for each driver and output state. It prints the DC output voltages of each state under the names of the levels that we want, since an output stuck at mid-rail would also give a finite impedance. The states are changed with `alter`, and the deck never calls `reset`, which in ngspice 45 returns the temperature to 27 C.

## Hand check

`benches/ron.sp` runs one finger of each last-stage device fully on, with 50 mV across it, at ss (3.0 V, 85 C). It gives an R_on·W of 1.899 kΩ·µm for the nmos and 7.365 kΩ·µm for the pmos. "cavlet architecture", section Budgets, quotes 2.1 and 6.8 kΩ·µm. Divided by the widths of the last stage, that is 1.899 / 200 = 9.50 Ω for the nmos and 7.365 / 600 = 12.27 Ω for the pmos. The schematic gives 9.42 Ω and 12.17 Ω, and the extracted pair gives 11.53 Ω and 13.91 Ω. The difference between schematic and layout is wire resistance. At ss it comes to 2.1 Ω on the nmos side and 1.7 Ω on the pmos side. We found its parts by setting the extracted resistors of one net at a time to 0.1 mΩ in a copy of the ss run. VSS wiring gives 1.0 Ω, VDD wiring 0.85 Ω, and the output wiring 1.1 Ω (nmos side) and 0.9 Ω (pmos side). A factor of 2 in width or a swapped device would be far outside this.

## Results

All figures below come from `signoff run signoff/wien_bridge.toml -v` with signoff 1.6c on 19 December 2026, on the commit that adds this note. The schematic values come from `signoff sim signoff/wien_bridge.toml zout --schematic` at each corner.

| item | result |
|---|---|
| DRC, LVS, PEX of driver_pair | pass, 16 devices after parallel fingers are merged |
| extracted devices | 68, with 640 resistors and 96 capacitors (parasitics = "rc") |
| wiring capacitance | 899.9 fF |
| bounding box | 226.16 µm × 76.85 µm |

Output impedance in Ω, limit 20:

| corner | DP low (nmos) | DN high (pmos) | DP high (pmos) | DN low (nmos) | schematic, nmos and pmos |
|---|---|---|---|---|---|
| tt | 9.04 | 9.68 | 9.68 | 9.04 | 6.92, 7.94 |
| ss | 11.53 | 13.91 | 13.91 | 11.53 | 9.42, 12.17 |
| ff | 7.10 | 7.02 | 7.02 | 7.10 | 4.99, 5.29 |

The worst value, 13.91 Ω at ss, is 30 % below the limit. The two chains give the same values to within 0.1 mΩ, as a mirrored layout should.

The fault driver_narrow cuts every width tenfold in the layout and the schematic, except the first nmos, which stops at the kit's minimum of 0.3 µm. It gives 74.8 to 77.6 Ω at tt, 101.1 to 118.9 Ω at ss and 51.6 to 54.3 Ω at ff, so spec:zout catches it at every corner.

## Simulation time

The delay and power benches of the whole block will simulate these devices in long transients, so we timed one. `benches/load_transient.sp` runs the extracted netlist for 2 µs at tt with complementary 500 kHz clocks of 1 ns edges and 45 kΩ from each output to mid-rail, which is the size of R_s in series with C_s at f0. It is a probe run by hand, not a signoff bench. With one ngspice thread it took 3.0 s with a 1 ns step and 22.4 s with the step held to 0.1 ns.

The step matters for the delay bench. With the 1 ns step the DP crossing of mid-rail came 18.6 ps later than with the 0.1 ns step, which is close to the 22 ps delay mismatch limit. The delay bench has to bound its step near the edges, or compare both chains under the same step, before its figures mean anything.

## Open points

Wire resistance adds about 2 Ω at every corner. Half of it is in the supply straps between the chains and the pins on the axis. The whole block takes its supply on the axis too, from pins on the bottom of its ring ("Sensor bridge block", section Placement), but the zout bench still judges driver_pair alone with its pins on the axis. The delay of the chains, their mismatch and the drive lag are measured on the whole block ("Sensor bridge block", sections Driver delay and Drive lag).
