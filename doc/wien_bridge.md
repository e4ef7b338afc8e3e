# Sensor bridge block

wien_bridge is the whole sensor front end as one laid-out cell: the two drivers, the bridge core and a supply ring around them. `cavlet/wien_bridge.py` draws it, `xschem/wien_bridge.sch` is its schematic and `xschem/wien_bridge.sym` is the symbol that we hand over. The clocks CKP and CKN enter at the side edges, each driver chain buffers one of them onto DP or DN, and the bridge core turns the drive into the output currents at OUTP and OUTN, which leave at the bottom edge.

## Placement

The block follows "Floorplan of the sensor bridge". wien_core sits at the origin with the capacitor array on top and the resistor array under it. driver_pair is placed on the same vertical axis, so each chain sits beside the resistor array. The supply straps of driver_pair run under the resistor array from one chain to the other, so the pair is placed with the top of those straps 0.6 µm below the resistor array's guard ring.

| connection | how it is drawn |
|---|---|
| DP, DN | each driver output climbs from its Metal2 strap to Metal4 and rises 32.05 µm straight to the core's input pin |
| CKP, CKN | the driver inputs climb to Metal4 where they leave driver_pair and cross the ring to the side edges |
| OUTP, OUTN | the core's Metal4 outputs drop across the driver straps and the ring to the bottom edge |
| VDD | the driver pair's Metal2 strap runs out to the ring at both sides, and a Metal2 tab on the axis joins it to the bottom of the ring, where the pin sits |
| VSS | the driver pair's Metal3 strap runs out to the ring at both sides, and a Metal3 tab on the axis joins it to the bottom of the ring, where the pin sits. Another Metal3 tab joins each lower corner of the capacitor array to the ring |

The build prints the length of both driver wires, first the Metal4 riser from the driver output to the core's input pin and then the whole path to the resistor array, and it stops when DP and DN differ by more than one database unit in either. The risers are mirror images, since the drivers and the core's input pins sit 33 µm either side of the axis at the same height. By hand, each riser runs from the middle of the driver's output strap at y = −70.35 µm to the middle of the core's pin at −38.30 µm, which is the 32.05 µm that the build prints. The rest of each path is the core's channel wire of 57.05 µm on each side ("Bridge core", section Placement), so the build prints 89.10 µm from each driver output to the resistor array.

The ring is 5 µm wide and lies 2 µm outside everything else. VDD is on Metal2 and VSS on Metal3 directly above it, so the two rings take the width of one. Its pins sit on the bottom edge on the axis, each as wide as its driver strap is high, and a tab of the pin's metal runs straight up from the ring to the strap. So both chains draw their supply over mirror images of one path, whichever pins the level above connects. The only wires of the top cell that are not mirror images about the axis are the output drops, because the resistor array puts OUTN at 120.23 µm and OUTP at 128.93 µm.

## Ports

| port | direction | layer | place |
|---|---|---|---|
| CKP | input | Metal4 | left edge |
| CKN | input | Metal4 | right edge |
| OUTP | output | Metal4 | bottom edge |
| OUTN | output | Metal4 | bottom edge |
| VDD | supply | Metal2 | ring, bottom edge on the axis |
| VSS | ground | Metal3 | ring, bottom edge on the axis |

The top cell also labels DP, DN, XP and XN on Metal4, so that benches can probe them on the extracted block and under a layout fault. They are not ports.

## Symmetry

The two halves of the block are meant to be mirror images about its vertical axis, x = 110.08 µm, so that the chains match in delay and draw their supply over equal paths. `make check-mirror` runs `cavlet/checks/mirror.py` on the built GDS. It takes the shapes that the top cell draws together with the flattened driver pair, merges them on each layer, reflects them about the axis and reports every piece of the difference by layer, size and place. Labels are compared by place alone, because CKP and CKN, DP and DN, and XP and XN are mirror images that differ only in their names. The bounding boxes of the placed cells (wien_core, driver_pair and the two arrays) must form a mirrored set as well. The arrays' inner wiring follows their common-centroid patterns, which `make check-arrays` holds, so the mirror check leaves it out. A layer that neither our layer table nor the kit's names stops the check, as do a missing or unreadable GDS and a missing label of a listed exception.

| listed exception | layers | reason |
|---|---|---|
| output drops, the top-cell shapes that hold the OUTP and OUTN labels, and their mirror places | Metal4, Metal4.pin, Metal4.label | the resistor array puts OUTN at 120.23 µm and OUTP at 128.93 µm, both right of the axis, so their drops to the bottom edge have no mirror images |

Only the shapes that hold the two labels are excused, each as drawn, so a wire that joins a drop is still compared, and the mirror places of the drops must stay empty. On the drawn block the check passes with this one exception, in under a second.

The planted fault vdd_strap_right_open leaves out the right-hand VDD strap between the driver pair and the ring. That is the case of a probe of the landed block, in which the right chain drew its supply along the pair's own strap and the block still passed DRC and LVS. The check then reports two 2 µm × 8.55 µm pieces of Metal2, the left strap's gap to the ring and the empty place across the axis.

The skew of 1.2 ps between the chains did not come from an asymmetry of the drawn shapes. It came from the supply feed through the ring, as section "Driver delay", Results, shows with the runs that traced it, and the supply pins now sit on the axis.

## LEF abstract

We hand the block to the level above with a LEF abstract, `views/lef/wien_bridge.lef`. `scripts/write_lef.tcl` has Magic read the built GDS after `gds readonly true` and write the abstract with `lef write -hide -pinonly`, and `make build` writes it again into build/lef. Magic makes a port of each label that sits on a pin shape, so the six ports become pins and the probe labels do not. The script stops when it finds any other set of ports. With -pinonly each pin is its pin shape alone, and with -hide each metal is one obstruction with the pins cut out, so a router at the level above cannot take a wire across the bridge.

signoff's lef check holds the abstract against the layout, with each pin on its own net's metal and every piece of metal under a PIN or OBS. The [[rebuilt]] entry of `signoff/wien_bridge.toml` holds the committed file equal to the built one, so a change of the layout is committed together with its abstract.

| entry | direction | use | layer | shape |
|---|---|---|---|---|
| SIZE | | | | 240.16 µm × 356.21 µm, with the cell's origin 10.00 µm from the left edge and 126.05 µm above the bottom edge |
| CKP | INPUT | SIGNAL | Metal4 | 1.00 µm × 3.40 µm on the left edge at y = −70.35 µm |
| CKN | INPUT | SIGNAL | Metal4 | 1.00 µm × 3.40 µm on the right edge at y = −70.35 µm |
| OUTP | OUTPUT | SIGNAL | Metal4 | 1.00 µm × 1.00 µm on the bottom edge at x = 128.93 µm |
| OUTN | OUTPUT | SIGNAL | Metal4 | 1.00 µm × 1.00 µm on the bottom edge at x = 120.23 µm |
| VDD | INOUT | POWER | Metal2 | 8.55 µm × 5.00 µm on the ring at the bottom edge, centred on the axis at x = 110.08 µm |
| VSS | INOUT | GROUND | Metal3 | 6.00 µm × 5.00 µm on the ring at the bottom edge, centred on the axis at x = 110.08 µm |

Magic also gives CKP and CKN an ANTENNAGATEAREA of 2.145 µm², which is the gate area of the first inverter of each chain. Under OBS, Metal2 and Metal3 cover the whole cell, and Metal4 covers it up to y = 153.56 µm less a 1 µm frame along the side and bottom edges, where its pins sit. Each pin is cut out of its metal's obstruction with 0.21 µm of space around it. GatPoly and Metal1 cover the drivers and the resistor array, and Metal5, TopMetal1 and TopMetal2 cover the capacitor array.

## Extraction

wien_bridge is extracted with parasitics = "rc", as driver_pair and wien_core are, so the benches on the block see the same devices as those on its parts. Magic's resistance extraction ran on the whole block, so no 'tool:' row stands in. These figures come from `signoff run signoff/wien_bridge.toml -v` on the commit that adds the block.

| item | result |
|---|---|
| DRC, LVS, PEX | pass, 57 devices after parallel fingers and series units are merged |
| extracted netlist | 204 devices (68 MOS fingers, 36 rppd units, 100 cap_cmim units), 1306 resistors and 765 capacitors |
| wiring capacitance | 2738 fF |
| bounding box | 240.16 µm × 356.21 µm, 85547 µm² |

A transient of the extracted block at tt with a 1 ns maximum step takes about 4.5 s for each microsecond of simulated time on one ngspice thread, which is 9 s a drive period.

## Supply current

The block draws its supply current through the two driver chains. Part of it charges the nodes of the chains, and the rest is the current that the last stages hand on to the bridge. The row supply_current judges the average over whole drive periods at 3.3 V at every corner, and "cavlet architecture", section Budgets, aims at 50 µA.

### Bench

`benches/power.sp` drives CKP and CKN with complementary square waves from 0 to VDD at 500 kHz with 1 ns edges, and holds OUTP and OUTN at VDD/2 through 0 V sources, as the ac and sweep benches do. These sources and the settled start below sit in `benches/block_stimulus.sp`, which the power, delay, drive and summed decks all include. The row sets VDD to 3.3 V, so ss and ff run at 3.3 V with their own process and temperature. The deck prints two figures.

| figure | what it is |
|---|---|
| idd_ua | minus the average current of the VDD source over the measured period, in µA |
| idd_previous_ua | the same over the period just before it |

Only the VDD source counts. The charge that the clock sources put into the first gates and the current into the virtual ground are not supply current. Each period begins as CKP rises, and the run is set in periods by `settle_periods` and `measured_periods` (both 1), so it lasts three periods, 6 µs. One run at tt on the schematic took 1.9 to 3.0 s of wall time in ngspice with one thread (eight runs in a row on a shared machine). Section Results gives the time on the extracted block.

### Settled start

The two poles of a bridge half lie at (3 ± √5)/(2RC), so its slow time constant is 2.62·RC, about 0.84 µs. From a plain DC point an error therefore shrinks only about tenfold per period. Instead of running many periods, the deck starts the bridge close to its periodic steady state. In that state XP stands at 0.3961·VDD and XN at 0.6039·VDD as CKP rises. We read these levels from a 20-period run at tt that began at a plain DC point. The deck sets them with `.ic`, which holds them only through the operating point, so C_p starts with the right charge. MP and MN are left to the operating point, which puts them at DP and DN. That is 0.0645·VDD away from their steady state, and the error dies away within the settling period. We set only XP and XN because the top cell labels them and not MP and MN ("cavlet architecture", section Cells and ports). An `.ic` on a node that does not exist stops ngspice with an error, so a missing label fails the run and does not leave it unsettled.

The evidence is in the table below. The first two columns come from the bench. Each of the other columns is the deck that signoff wrote for that corner, changed as follows and run by hand with ngspice (not committed). The 20-period run drops the `.ic` and sets `settle_periods` to 18, the step columns change the step of `.tran`, and the last column takes out the Gear option.

| corner | idd_ua | idd_previous_ua | 20 periods from DC | step 0.5 ns | step 0.1 ns | trapezoidal, 1 ns |
|---|---|---|---|---|---|---|
| tt | 36.494 | 36.525 | 36.493 | 36.492 | 36.496 | 37.090 |
| ss | 35.560 | 35.629 | 35.554 | 35.553 | 35.557 | 35.805 |
| ff | 37.789 | 37.790 | 37.783 | 37.788 | 37.789 | 38.621 |

idd_ua lies within 0.017 % of the 20-period run at every corner, which is as close as two settled periods of that run come to each other (0.014 % at ss and ff). The period before it is up to 0.21 % off (ss), which is the start error dying away as the time constant predicts. Halving the step moves idd_ua by at most 0.02 %, and a tenth of the step by at most 0.01 %.

The same comparison on the extracted block at tt gave 33.6116 µA from the 20-period run and 33.6121 µA from the bench, 0.002 % apart. The long run took 176 s and the bench 32.5 s (signoff's deck of the extracted block, changed as above and run by hand).

The deck integrates with Gear's method. With the trapezoidal rule and the same 1 ns step, the supply current rings at the edges, and the average comes out 0.7 to 2.2 % high and moves by 0.5 % from one period to the next at tt. With a 0.1 ns step the two methods agree within 0.06 % at tt.

### Hand check

First the bridge. While DP is high, the pmos of the last stage ties DP to VDD, and the current (VDD − V(MP))/R_s into the bridge stays positive for the whole half period, because MP peaks at 0.9355·VDD and never reaches VDD. So all the charge that enters the bridge in that half comes from VDD. In the low half the same charge flows back out through the nmos to VSS, and none returns to VDD. The current through R_p goes to the virtual ground and not to a supply. Since C_s passes no DC, the charge of the high half is C_s times the swing of the voltage across C_s from one edge to the next. We solved one ideal half (R = 31.9 kΩ, C = 10 pF, an ideal 0 to 3.3 V square wave at 500 kHz) for its periodic state, which puts ±1.096 V across C_s at the edges. Each half then draws 10 pF × 2.192 V = 21.9 pC per period, and the two halves draw 21.9 µA. The fundamental alone gives a rougher 19.8 µA. At f0 the input impedance of a half is 1.5·(1 − j)·R, so the 2.10 V fundamental of the square wave drives 31.0 µA, which swings C_s by ±0.99 V.

Then the chains. Every node that a chain's pmos pulls up is charged from VDD once per period. The gates of stage 1 hang on the clock source and do not count. The gate-drain overlap sits between the input and output of an inverter, which move in opposite directions, so it counts four times, and one of those is already in Cox·W·L. We took the parameters from the kit's sg13_hv_nmos and sg13_hv_pmos model cards and the drain areas and perimeters from the formulas of the kit's subcircuits.

| part | per chain | source |
|---|---|---|
| gates of stages 2 to 4, Cox·W·L | 1966 fF | toxo 7.43 nm (nmos) and 6.95 nm (pmos) with epsroxo 3.9, so 4.65 and 4.97 fF/µm² |
| gate-drain overlap, three times more | 598 fF | lov 63.9 nm (nmos) and 34.7 nm (pmos), so 0.297 and 0.173 fF/µm |
| drain junctions | 133 fF | cjorbot 0.859 and 0.810 fF/µm² on the drain area, cjorsti and cjorgat on its edges, each averaged over 0 to 3.3 V with the kit's grading |
| total | 2698 fF | |

Both chains switch 5.40 pF, which at 3.3 V and 500 kHz is 8.9 µA. With the bridge that makes 30.8 µA, against 36.49 µA from the bench at tt, or 16 % low. To see where the rest goes, we ran a copy of the schematic netlist at tt with a 0 V source in the supply of each pmos and one between DP and the core (by hand, not committed). The charge per chain and period is as follows.

| stage | simulated | by hand |
|---|---|---|
| 1 | 0.26 pC | 0.22 pC |
| 2 | 1.18 pC | 1.14 pC |
| 3 | 6.06 pC | 6.12 pC |
| 4, bridge share | 22.08 pC | 21.92 pC |
| 4, the rest | 6.91 pC | 1.42 pC |

Stages 2 and 3 and the bridge agree within 3 %, and stage 1, whose share is small, within 0.05 pC. The last stage draws 5.5 pC more per period, which is shoot-through. Its gate is large and moves slowly, while its output carries little more than its own junctions and R_s, so both devices conduct together for much of each edge. For two chains at 500 kHz that is 5.5 µA, and the sum becomes 36.3 µA.

"cavlet architecture", section Budgets, quotes 37 µA at tt from a first transient with a three-stage chain (last stage 200/500 µm), and "Design review of the architecture" found about 35 µA by hand and 36 to 38 µA at every corner. The bench's 36.5 µA at tt lies between the first two, and its 35.6 to 37.8 µA over the corners matches the third. On the extracted block the wiring capacitance of driver_pair, which pex reports as 899.9 fF in all, can add at most 1.5 µA (899.9 fF × 3.3 V × 500 kHz), and less, since part of it sits on the supply and clock nets.

### Results

The row judges the extracted block. These figures come from `signoff run signoff/wien_bridge.toml -v` on the commit that adds this note, and the schematic column from `signoff sim signoff/wien_bridge.toml power --schematic` at each corner. All are at 3.3 V.

| corner | idd_ua, extracted | idd_previous_ua, extracted | idd_ua, schematic |
|---|---|---|---|
| tt, 27 C | 33.61 µA | 33.65 µA | 36.49 µA |
| ss, 85 C | 33.11 µA | 33.18 µA | 35.56 µA |
| ff, −40 C | 34.40 µA | 34.41 µA | 37.79 µA |

The highest figure, 34.40 µA at ff, is 66 % below the row's limit of 100 µA and 31 % below the 50 µA of the budget. One settled run of the extracted block at tt, three periods, takes 32.5 s in ngspice with one thread.

The extracted block draws about 2.9 µA less than the schematic, although it carries wiring capacitance that the schematic lacks. The kit's MOS models take a parameter pre_layout, which is 1 by default and 0 in the extracted netlist. With pre_layout = 1 they add overlap and fringe capacitance that stands in for the layout's parasitics (lov grows by 10 nm on sg13_hv_nmos and by 24 nm on sg13_hv_pmos). We ran the signoff deck of the extracted block at tt by hand with pre_layout set to 1 on every device (not committed), which gave 38.34 µA, so the model's estimate is worth 4.7 µA here. That leaves about 1.8 µA for the extracted wiring and the drawn junctions. The hand check above uses the pre_layout = 1 overlap and comes to 30.8 µA, 8 % below the extracted figure.

## Driver delay

Each driver chain delays its clock by about 630 ps at tt on the way to the bridge. A delay that both chains share shifts the whole drive, and the drive bench measures that lag (section Drive lag). A difference between the chains shifts one half of the bridge against the other. Two rows of the specification judge it, and both allow 22 ps, which is 4 mdeg of phase at 500 kHz. delay_mismatch takes the mean plus and minus three sigma over 40 Monte Carlo samples at tt, and delay_skew takes the magnitude without mismatch at every corner, where only the layout can set it.

### Bench

`benches/delay.sp` drives the block as the power bench does, with complementary clocks from 0 to VDD at 500 kHz with 1 ns edges, and holds OUTP and OUTN at VDD/2 through 0 V sources. Slower clock edges raise the mismatch, which is why the datasheet asks for edges of 1 ns or less. The deck takes each delay between the crossings of VDD/2 by a clock and by DP or DN, which the top cell labels. Both chains are non-inverting. CKP rises as CKN falls, so the first edge gives the rise delay of the P chain and the fall delay of the N chain, and the edge half a period later gives the other two. The deck prints four figures.

| figure | what it is |
|---|---|
| delay_p_ps | mean of the rise and fall delay from CKP to DP |
| delay_n_ps | mean of the rise and fall delay from CKN to DN |
| mismatch_ps | delay_p_ps minus delay_n_ps, with its sign |
| skew_ps | magnitude of mismatch_ps |

It also prints the four single delays p_rise, p_fall, n_rise and n_fall in seconds. Each comes from one meas statement that runs from trigger to target. ngspice passes a meas result on rounded to seven digits, so a crossing time a microsecond into the run keeps only whole picoseconds, and the difference of two such times is no finer. A first draft of the bench subtracted crossing times, and its Monte Carlo figures came out in whole picoseconds.

### Settled start and length

The deck starts the bridge as the power bench does, with XP and XN set by `.ic` to their levels in the periodic steady state (section Supply current, Settled start). The chains themselves need no settling. Between edges every node of a chain rests at a rail, which is also where the operating point puts it, so the first edge after the start finds a chain as every later edge does. The bridge loads DP and DN through R_s of about 32 kΩ, which barely changes the edges. The deck therefore measures the first period, with `settle_periods` at 0, and the run lasts one period, 2 µs.

We checked this with the bench's tolerances (next section). Settling one or three periods before the measured one moved each figure by at most 0.004 ps at tt, and three periods moved them by at most 0.009 ps at ss and ff. Dropping the `.ic` altogether moved the mismatch at tt by 0.001 ps. We keep it so that the delay and power benches start from the same state.

### Accuracy

The Monte Carlo spread of the mismatch is a few picoseconds, so the crossings have to be right to a fraction of one. The timestep is what limits them ("Driver pair", section Simulation time). At the default tolerances of ngspice (reltol = 1e-3, trtol = 7) the error control lets the steps through an edge grow too long, and the delays come out 10 ps short at tt and 12 to 13 ps short at ss. A finer maximum step cures that only slowly and not steadily. From 1 ns down to 0.2 ns the delays hardly move, at 0.1 ns and 50 ps they climb by 4 and 5 ps, and at 20 ps they are still 0.2 ps long after 16 minutes of run time. The mismatch wanders between −1.13 and −1.43 ps on the way.

Tighter tolerances work far better. The reference below ran with reltol = 1e-6, trtol = 1 and a 0.1 ns maximum step. With reltol = 1e-5 and trtol = 1 the figures lie within 0.05 ps of it at every corner, and the maximum step no longer matters, so the bench allows 10 ns between edges. With reltol = 1e-4 and trtol = 1 the run is a little cheaper, but the delays at ss come out 0.27 ps short. All runs in the table are of the extracted block at tt with Gear's method, made from the deck that signoff wrote and changed by hand (not committed). Wall times are for one ngspice thread on a machine that other simulations shared, and repeats of the bench's own run took 5.3 to 7.8 s.

| maximum step | tolerances | settled periods | delay_p_ps | delay_n_ps | mismatch_ps | wall time |
|---|---|---|---|---|---|---|
| 1 ns | default | 1 | 617.65 | 618.85 | −1.200 | 21 s |
| 1 ns | default | 0 | 617.89 | 619.20 | −1.307 | 12 s |
| 1 ns | default | 3 | 617.66 | 618.86 | −1.199 | 46 s |
| 0.5 ns | default | 1 | 617.73 | 619.04 | −1.314 | 39 s |
| 0.2 ns | default | 1 | 617.87 | 619.00 | −1.132 | 99 s |
| 0.1 ns | default | 1 | 621.58 | 622.84 | −1.260 | 201 s |
| 50 ps | default | 1 | 626.50 | 627.93 | −1.432 | 363 s |
| 20 ps | default | 1 | 627.91 | 629.08 | −1.174 | 970 s |
| 1 ns | reltol 1e-4, trtol 1 | 1 | 627.53 | 628.76 | −1.224 | 26 s |
| 10 ns | reltol 1e-4, trtol 1 | 0 | 627.54 | 628.77 | −1.227 | 5.0 s |
| 10 ns | reltol 1e-5, trtol 1 (bench) | 0 | 627.65 | 628.89 | −1.234 | 7.8 s |
| 0.1 ns | reltol 1e-6, trtol 1 (reference) | 0 | 627.68 | 628.91 | −1.231 | 99 s |

The mismatch suffers far less than the delays, because both chains switch at the same edges and share the steps. At tt the default tolerances put it within 0.03 ps of the reference, but at ss it is 0.59 ps off. The next table gives each setting's error against the reference at every corner, as delay_p_ps, delay_n_ps and mismatch_ps in ps. The first setting is the bench's first draft, one settling period and a 1 ns step at the default tolerances. At ss and ff it ran on another extraction of the block, whose nets Magic named differently, and two extractions give figures about 0.01 ps apart.

| corner | reference | 1 ns, default | 10 ns, reltol 1e-4, trtol 1 | 10 ns, reltol 1e-5, trtol 1 (bench) |
|---|---|---|---|---|
| tt | 627.68, 628.91, −1.231 | −10.03, −10.06, +0.031 | −0.14, −0.14, +0.004 | −0.025, −0.023, −0.002 |
| ss | 797.02, 798.25, −1.226 | −12.68, −12.09, −0.591 | −0.27, −0.27, −0.007 | −0.044, −0.044, 0.000 |
| ff | 506.49, 507.70, −1.204 | −7.06, −6.99, −0.078 | −0.08, −0.07, −0.014 | −0.017, −0.015, −0.002 |

### Results

These figures come from `signoff sim -j 4 signoff/wien_bridge.toml delay` on 19 December 2026, on the commit that adds this note. The command runs the three corners and the 40 Monte Carlo samples at tt on the extracted block. The schematic column comes from `signoff sim signoff/wien_bridge.toml delay --schematic --samples 0` on the same day.

| corner | delay_p_ps | delay_n_ps | mismatch_ps | skew_ps | schematic, delay and mismatch |
|---|---|---|---|---|---|
| tt, 3.3 V, 27 C | 627.65 | 628.89 | −1.235 | 1.235 | 722.38, −0.0010 |
| ss, 3.0 V, 85 C | 796.98 | 798.21 | −1.230 | 1.230 | 917.52, −0.0014 |
| ff, 3.6 V, −40 C | 506.48 | 507.68 | −1.208 | 1.208 | 581.99, −0.0005 |

| 40 samples at tt | mismatch_ps | delay_p_ps | delay_n_ps |
|---|---|---|---|
| mean | −1.05 | 627.93 | 628.98 |
| sigma | 4.45 | 2.48 | 2.92 |
| mean − 3 sigma | −14.41 | | |
| mean + 3 sigma | 12.31 | | |
| least and greatest sample | −12.85, 8.09 | | |

delay_mismatch reports mean + 3 sigma, 12.31 ps, as its worst value. signoff fails a value that meets a lone maximum only by its sign, so the lower end counts by its magnitude, and that end is the larger, 14.41 ps, which is 35 % below the limit. The skew is at most 1.24 ps, 94 % below it. `signoff run signoff/wien_bridge.toml --only spec -v` on the same commit gave 12.313 ps for delay_mismatch, with a lower end of −14.412 ps, and 1.233 ps for delay_skew at tt, which agree with the table within 0.003 ps.

The schematic is symmetric and gives a mismatch of 0.0014 ps or less, so the 1.2 ps of the extracted block comes from the layout. There the N chain is slower on both edges, by 0.94 ps on the rise and 1.53 ps on the fall at tt. The schematic is also 95 ps slower at tt. Its models carry pre_layout = 1, which adds overlap capacitance (section Supply current, Results), and the extracted block with pre_layout set to 1 on every device gives 812.4 ps (by hand, not committed). Against that, the extracted wiring and drawn junctions add about 90 ps.

The skew came from the supply feed. The extracted block has one port for each net, at one of its labels, and while the ring had a pin at each side edge, that port sat on the left pins. The N chain therefore drew its supply through the ring across the block. From the ports to the rail terminals of its last stage the wiring came to 1.51 Ω on VDD and 1.62 Ω on VSS, against 0.91 Ω and 1.06 Ω for the P chain, and each earlier stage differed by 0.57 to 0.70 Ω. The devices of both chains are the same, and DP and DN carry the same wire resistance to the resistor array (37.33 Ω) and the same wiring capacitance within 0.2 fF of 200 fF. We changed copies of the extracted netlist in the tt deck by hand (not committed). signoff's reduction of the wire network merges the right pins' nodes away, so the last two rows ran on an extraction whose reduction kept them. That came from a scratch wrapper around signoff's own code, which is not part of the project, and it gave −1.227 ps unchanged.

| change | mismatch_ps at tt |
|---|---|
| none | −1.235 |
| every wire resistor of VDD and VSS shorted | −0.005 |
| every wire resistor of VDD shorted | −0.584 |
| every wire resistor of VSS shorted | −0.650 |
| every wire resistor of the signal nets shorted | −1.204 |
| coupling between signal nets removed | −1.184 |
| every capacitor on OUTP and OUTN removed | −1.230 |
| ports also tied to the right ring pins | −0.012 |
| ports on the right ring pins alone | +1.201 |

The supply pins now sit on the axis (section Placement), and each stage of both chains sees the same supply wiring, less than the P chain saw before. On that layout `signoff run signoff/wien_bridge.toml -j 4 -v` gave a mismatch of −0.001 ps at tt, −0.003 ps at ss and −0.002 ps at ff. Its 40 samples give a mean of +0.18 ps and a sigma of 4.37 ps, so delay_mismatch reports 13.28 ps, up from 12.27 ps in the same run on the side pins, while the end larger in magnitude falls from −14.36 to −12.93 ps. The tables of this section and of sections Supply current and Drive lag are still those of the side pins.

Run one at a time on one ngspice thread, the bench took 5.0 to 5.8 s at each corner and in a Monte Carlo sample, and up to 7.8 s with other simulations beside it. The sim command above ran the extraction and the 43 transients in 72 s on four cores, with 269 s of processor time. The first draft with a 1 ns step and one settling period took 21 s a run.

### Hand check of the mismatch

The two chains are identical, so only the random mismatch of their 16 transistors separates them. We estimated its σ from the kit's mismatch parameters and the delay sensitivity of each device, and held the Monte Carlo figure against it.

The kit's section mos_tt_mismatch replaces sg13_hv_nmos and sg13_hv_pmos by versions whose inner PSP instance draws four numbers. Every instance draws its own set, and in the extracted block every finger is an instance.

| drawn | σ | nmos | pmos |
|---|---|---|---|
| threshold shift delvto | A/√(W·L) | A = 7 mV·µm | A = 4.5 mV·µm |
| mobility factor factuo | B/√(W·L) | B = 0.5 %·µm | B = 0.4 %·µm |
| channel length l | 3 nm at any size | | |
| channel width w | 3 nm at any size | | |

The length draw does not shrink with area. At 3 nm on L = 0.45 µm (nmos) and 0.40 µm (pmos) it changes every channel by about 0.7 %, and it turns out to be the largest term. It does shrink with the finger count, because each finger draws its own length.

We simulated the schematic of driver_pair at tt with the schematic of wien_core and 200 fF of wiring on each output, which gave stage delays of 274 to 282 ps, 191 to 203 ps, 175 to 179 ps and 75 to 82 ps (falling and rising output) and a chain delay of 730 ps. For each device we then moved one drawn parameter with `alter` on the inner PSP instance and took the change of that chain's mean delay. A 20 mV source in series with a gate gave the same threshold sensitivity within 1 %. Each device's contribution is its sensitivity times the kit's σ, and the contributions add as squares. The difference of two chains that draw independently is √2 times one chain.

| terms | σ of one chain | σ of the difference | 3σ of the difference |
|---|---|---|---|
| threshold only, alpha-power law | 0.67 ps | 0.94 ps | 2.8 ps |
| threshold only, simulated sensitivities | 0.78 ps | 1.10 ps | 3.3 ps |
| threshold and mobility | 1.06 ps | 1.51 ps | 4.5 ps |
| all four, one draw a device (schematic) | 3.11 ps | 4.39 ps | 13.2 ps |
| all four, one length draw a finger (extracted) | 2.72 ps | 3.85 ps | 11.6 ps |

The length draws of the small early stages dominate. The pmos of stage 2 leads with 1.74 ps a chain, since a longer channel slows its own edge and adds gate capacitance to stage 1. The last stage hardly counts for the threshold, because averaging rise and fall cancels most of it.

The bench gives σ = 4.45 ps for the difference over 40 samples, 16 % above the 3.85 ps by hand, which leaves out the layout's wiring and uses the schematic's sensitivities. With 40 samples the bench's own σ is uncertain by about 11 %. As a check of the summing, 40 samples of the schematic deck with mos_tt_mismatch (seeds 1 to 40) gave 4.35 ps against the 4.39 ps of the sum. A bench that lost the length and width draws would give about 1.5 ps, a third of the figure, and a factor of 2 either way would stand out against the hand value.

"cavlet architecture", section Budgets, sets a target of 7 ps at 3σ from the Pelgrom spread of the chain, and the threshold and mobility terms alone give 4.5 ps. The kit's length draw takes the design to about 13 ps, still well inside the 22 ps of the row. Longer or wider devices in stages 1 and 2 would cut it, at the cost of a slower and larger first stage, which the plan keeps small so that the block is an ordinary load for the clock logic.

These runs were made by hand on 19 December 2026 on the schematic netlist at tt, 3.3 V and 27 C, with one ngspice thread and a 5 ps maximum step (not committed). We did not run the sensitivities on the extracted netlist or at the other corners, and the rppd mismatch on DP and DN is left out.

## Drive lag

The drivers are part of the signal path. A phase measured against the clocks CKP − CKN is the bridge phase less the lag of the drive DP − DN behind the clocks, so the lag has to be known over temperature before the trim words or the Verilog-A model can be formed. The sweep gives the bridge phase on wien_core with an ideal drive, and the drive bench gives the lag on the whole block.

### Bench

`benches/drive.sp` drives the block as the power bench does and starts from the same settled state. It loops over −40, 27 and 85 C. Each point resets, sets its own temperature, runs one settling period and one measured period, and keeps only the measured period. `benches/drive_fit.py` then takes the fundamental at 500 kHz of DP − DN and of CKP − CKN over that period and prints two figures.

| figure | what it is |
|---|---|
| lag_mdeg | phase of CKP − CKN less phase of DP − DN, in millidegrees, at −40, 27 and 85 C in that order |
| drift_mdeg | lag at 85 C less lag at −40 C |

The fundamental comes from `cavlet/fundamental.py`, which integrates each straight piece between two time points against the complex exponential exactly. The uneven steps of the transient therefore need no resampling. Its tests hold a delayed square wave to −360° · f · delay within 1 µdeg, and the fundamental of a square wave to 4/π.

### Step and tolerance

At ngspice's default reltol of 1e-3 the lag did not settle as the step shrank. We ran the tt point of the deck by hand (signoff's deck of the extracted block, one temperature, not committed) and changed only the maximum step and the tolerance.

| maximum step | reltol | lag at 27 C | DP − DN crossings after CKP − CKN | wall time of one point, shared machine |
|---|---|---|---|---|
| 1 ns | 1e-3 | 118.850 mdeg | 617.69 ps, 619.19 ps | 16 s |
| 0.2 ns | 1e-3 | 118.276 mdeg | 611.68 ps, 618.71 ps | 72 s |
| 0.05 ns | 1e-3 | 120.447 mdeg | 627.07 ps, 627.53 ps | 270 s |
| 1 ns | 1e-5 | 120.602 mdeg | 628.34 ps, 628.02 ps | 19 s |
| 0.05 ns | 1e-5 | 120.600 mdeg | 628.33 ps, 628.01 ps | 248 s |

The default tolerance moves the crossings by up to 16 ps, which is 3 mdeg. With reltol at 1e-5 the 1 ns step agrees with a step twenty times finer within 0.002 mdeg and costs only a fifth more time than the default, so the drive and summed decks set it. Three settling periods in place of one moved the lag by 0.012 mdeg at the default tolerance.

### Hand check

The delay bench gives a mean delay of 627.65 ps for the P chain and 628.89 ps for the N chain at tt (section Driver delay, Results). Their average of 628.27 ps is a lag of 628.27 ps × 360° × 500 kHz = 113.1 mdeg. The drive bench gives 120.6 mdeg, 6.6 % more, and most of the difference is the bridge loading the drivers. A half of the bridge presents Z_in = R(1 − j) + R/(1 + j) = 1.5·R·(1 − j) at f0, and the driver's output impedance Z_out divides the drive by 1 + Z_out/Z_in. That turns the phase back by Z_out/(3R). With the 9.4 Ω of the extracted drivers at tt ("Driver pair", section Results) and R = 32 kΩ, it is 5.6 mdeg, and the two parts add up to 118.7 mdeg, 1.6 % below the bench. A chain of twice the delay would be off by a factor of 2, and an inverted drive by 180°.

### Results

These figures come from `signoff sim signoff/wien_bridge.toml drive` on the extracted block on 19 December 2026, with the decks of the commit that adds this note.

| corner | lag at −40 C | lag at 27 C | lag at 85 C | drift_mdeg |
|---|---|---|---|---|
| tt, 3.3 V | 110.53 | 120.60 | 130.66 | 20.13 |
| ss, 3.0 V | 129.52 | 141.32 | 152.85 | 23.33 |
| ff, 3.6 V | 97.56 | 106.09 | 114.79 | 17.23 |

All lags are in millidegrees. The lag grows by about 0.16 mdeg/K at tt, close to the 0.17 mdeg/K of "cavlet architecture", section Sensor bridge. The stretch row drive_drift asks for at most 4 mdeg, below which the reference keeps its whole driver delay, and our chains miss it by a factor of 4 to 6 at every corner. The row is printed and stays on the pending list with these figures. The sensor need not meet it, because the trim words take the lag at each temperature from this bench, through the table that `benches/drive_fit.py --store` keeps in benches/drive_lag.toml from the tt run of 20 Dec 2026, and the Verilog-A model does the same. In the CI run of this commit on eight cores, each corner's run took 62 to 64 s for its three points.

## Summed phase

This check forms the sensor phase in `sensor_phase_deg` of `cavlet/sensor_phase.py`, the one place where the trim study and the Verilog-A model's bench form it too. It takes the bridge phase at a temperature and subtracts the drive lag at that temperature, which it reads from a lag table by straight-line interpolation. It refuses a temperature outside the table rather than extrapolate.

The row summed_phase holds that sum against the whole block. The long transient of the block is the costliest run that signoff makes, so one transient serves this row and the Verilog-A model's row va_phase, and the va bench makes both (section Verilog-A model). `benches/va.py` is a command bench on the extracted wien_bridge and wien_core. signoff runs it once at tt, and the bench loops over −40, 27 and 85 C itself.

| deck | what it gives |
|---|---|
| `benches/sweep.sp`, with its loop cut to −40, 27 and 85 C | the bridge phase of wien_core at 500 kHz |
| `benches/drive.sp`, with its loop cut to one temperature | the drive lag at that temperature |
| `benches/va.sp`, at one temperature | the phase of the fundamental of I(OUTP) − I(OUTN) against CKP − CKN for the block and for the model, over two periods after four settling periods |

Each temperature runs its drive and va decks in a folder of its own, and the three temperatures run at once, one ngspice thread each. The bench prints summed_error_mdeg, the block's transient phase less the sum, once for each temperature, and the row holds it within ±5 mdeg. Because the sum reads its lag from the drive deck, a drive deck stuck at one temperature shows up here. The planted fault stuck_drive_temperature pins the deck's loop to 27 C, so at −40 and 85 C the sum takes the lag of 27 C, about 10 mdeg off. The row runs at tt only, because the trim study and the Verilog-A model take the sum at the typical corner.

A loop of the bench stuck at one temperature would not move the summed error, so the bench also prints span_deg, the block's largest less least transient phase over the three temperatures. The row transient_span asks for at least 0.6 degrees, and the block gives about 0.8.

### Settling

The long transient needs more settling than the drive deck, since the output currents carry the bridge's own time constant of about 0.84 µs. We ran signoff's deck at tt by hand for twelve periods from the settled start (not committed) and took the phase over six periods from each start. Starting after two periods gave −2518.12 mdeg, after three −2519.51, after four −2519.64, and after five and six −2519.65. So four settling periods leave 0.014 mdeg. Single periods from the fifth on agree within 0.002 mdeg. The same run with the step held to 0.25 ns took 353 s and gave −2519.88 mdeg after four periods, 0.24 mdeg below the bench's 1 ns step. A 10 ns step with trtol = 1, which serves the delay bench, moved the phase by 7.5 mdeg here, so the drive and va decks keep the 1 ns step.

The va deck measures two periods where the summed bench before it measured six, which takes 40 % off the simulated time of the costliest deck in CI. We ran the bench both ways at tt (`signoff sim signoff/wien_bridge.toml va --corner tt`, 20 December 2026). Two periods moved the block's phase by 0.025 to 0.033 mdeg and the model's by 0.087 to 0.108 mdeg, so the model less the block grew by 0.06 to 0.08 mdeg. The model starts from its operating point, which is why it moves more. One run took 156 s of wall time with its three temperatures side by side, against 220 s with six periods.

### Results

These figures come from `signoff sim signoff/wien_bridge.toml va --corner tt` on 20 December 2026, with two measured periods.

| temperature | bridge phase | drive lag | sum | transient | summed_error_mdeg |
|---|---|---|---|---|---|
| −40 C | −2.0352° | 110.53 mdeg | −2.1458° | −2.1474° | −1.63 |
| 27 C | −2.3975° | 120.60 mdeg | −2.5181° | −2.5197° | −1.61 |
| 85 C | −2.8202° | 130.66 mdeg | −2.9509° | −2.9525° | −1.60 |

The span of the transient phase is 0.805 degrees. The sum and the transient agree within 1.7 mdeg at tt, against the ±5 mdeg of the row. The error hardly moves with temperature, so the trim takes it out with the offset. We traced part of it. An AC run of the whole block with ideal sources on DP and DN (by hand at tt and 27 C, with the drivers' clocks held static, not committed) gives a bridge phase of −2399.83 mdeg, 2.3 mdeg below wien_core on its own. That is the wiring of the block around the core, and a change of about 1 fF on a 10 pF capacitor would give it. We have not traced the remaining 0.7 mdeg, which has the other sign.

The summed bench that made this check before the va bench gave −1.55, −1.54 and −1.52 mdeg with the block alone in its deck (`signoff sim signoff/wien_bridge.toml summed --corner tt`, 19 December 2026). With the model in the same deck, ngspice takes other time steps, which moves the block's phase by about 0.1 mdeg. The old bench also ran once at ss and ff, where error_mdeg came to −1.35, −1.32 and −1.29 at ss and −1.68, −1.66 and −1.65 at ff, at −40, 27 and 85 C.

## Verilog-A model

We hand the block over with a behavioural model, `views/veriloga/wien_bridge.va`, for a designer who simulates the sensor tile without the transistors. `cavlet/veriloga.py` writes it from the extracted wien_core and the committed lag table `benches/drive_lag.toml`, and `make build` writes it again into build/veriloga and compiles it there with OpenVAF. The [[rebuilt]] entry of `signoff/wien_bridge.toml` holds the committed file equal to the built one, so a change to the core, the lag table or the generator must be committed with its model. The compiled file is never committed.

The file holds two modules. wien_bridge is the whole block, with the symbol's ports, and wien_core is the bridge alone with an ideal drive at DP and DN.

| port | module | direction | what the model does there |
|---|---|---|---|
| CKP, CKN | wien_bridge | input | each clock drives its own driver, with a threshold at VDD/2 |
| OUTP, OUTN | both | output | output currents of the bridge, into a virtual ground at VDD/2 as the integrator holds them |
| VDD | wien_bridge | supply | read as a voltage for the drive level and the lag, and draws no current |
| VSS | both | ground | the bridge's VSS and the reference of every node |
| DP, DN | wien_core | input | the drive of each half |

### Bridge

The bridge is every element of the extracted wien_core as `cavlet/bridge_model.py` flattens it. Each rppd unit is its own section, with its body between two inner nodes, a contact head from each inner node to the unit's terminal, and an end capacitance from each inner node to VSS. Each cap_cmim unit keeps its series resistance, and every wiring resistor and capacitor keeps its junction. Lumping a string's inner capacitance at its ends would cost about 80 mdeg (design review DR19). The generator then drops only what cannot change a port current. Parts that hang from the network by one node go, constant resistors in series through a node that touches nothing else become one, and constant elements of one kind between the same two nodes are added up. Elements that follow temperature are never joined. That takes the 1460 extracted elements down to 1361 on 435 inner nodes.

The elements that follow temperature take the kit's laws at tt, about 27 C, with ΔT = T − 27 C.

| value | law | what it is |
|---|---|---|
| r_body | 3952.982 Ω · (1 + 1.7e-4 · ΔT + 4.0e-7 · ΔT²) | body of a 2 µm × 30.59 µm rppd unit at the typical sheet, postsim = 1 |
| r_head | 15.25 Ω · (1 − 9.5e-4 · ΔT) | one contact head |
| c_plates | 0.625052 pF · (1 + 3.6e-6 · ΔT + 2.0e-9 · ΔT²) | one 20.36 µm cap_cmim unit, area and perimeter terms |

The end capacitances and the wiring are constant, as the kit and the extraction give them. Every value is printed to seven significant digits, so that the file does not change with the last bits of a sum, whose order follows Magic's net names.

### Drivers

Each driver is a threshold, a first-order lag and an output resistance. The threshold is a tanh of 50 mV width about VDD/2, which is odd about its midpoint, so a clock with equal edges gives a drive whose edges are centred on its own, and an AC run sees a gain of VDD/(2 · 50 mV). The lag is a node of its own whose equation is divided by 1 kΩ. A probe of OpenVAF and ngspice filed with the model's specification saw a lag on a node of unit conductance stall ngspice at reltol = 1e-5. Ours did not stall without the scale either (a transient of the model alone at 27 C, run by hand), so the scale is only a precaution. The output resistance is 9.36 Ω, the mean of the zout bench's four values at tt ("Driver pair", section Results). At 500 kHz a first-order lag and a pure delay of 670 ps differ by about 2e-7 degrees, and the bridge is linear, so only the fundamental matters.

The drive bench measures its lag at DP with the bridge as its load, and that figure already holds the 5.6 mdeg by which the output resistance turns the drive back (section Drive lag, Hand check). The generator therefore solves for the lag's time constant with the model's own output resistance and bridge in place. It works out the phase of DP − DN against the drivers' open-circuit drive by nodal analysis of the core with 9.36 Ω in front of each input, and takes τ = tan(lag + that phase)/(2π · 500 kHz). Adding the output resistance after a lag fitted to the whole figure would count it twice (design review DR20). The generator then works the lag out again from the printed time constants and stops if it misses the table anywhere by more than 0.001 mdeg.

The lag table comes from `signoff sim signoff/wien_bridge.toml drive --corner tt --at vdd=3.0,3.3,3.6` on 20 December 2026, which `benches/drive_fit.py --store` keeps with the names of its run folders. The trim study reads its 3.3 V row. The model takes all nine points and goes straight between them, first in temperature and then in supply, and straight on past the end points.

| VDD | lag at −40 C | lag at 27 C | lag at 85 C | τ at −40 C | τ at 27 C | τ at 85 C |
|---|---|---|---|---|---|---|
| 3.0 V | 117.40 mdeg | 128.65 mdeg | 139.70 mdeg | 619.32 ps | 681.98 ps | 743.60 ps |
| 3.3 V | 110.53 mdeg | 120.60 mdeg | 130.66 mdeg | 581.13 ps | 637.29 ps | 693.38 ps |
| 3.6 V | 105.46 mdeg | 114.53 mdeg | 123.71 mdeg | 552.99 ps | 603.59 ps | 654.76 ps |

At 27 C the lag moves by −23.5 mdeg/V between 3.0 and 3.6 V, as design review DR24 found.

### Accuracy

Two benches hold the model. The va bench runs it beside the extracted block on the same clocks in one transient deck (section Summed phase), and prints phase_error_deg, the magnitude of the model's phase less the block's at each temperature, which the locked row va_phase holds within 0.02 degrees. The va_ac bench runs an AC deck at 500 kHz at the sweep's 14 temperatures and prints two figures, each held by a row of our own at tt.

| figure | row | what it compares | limit |
|---|---|---|---|
| va.phase_error_deg | va_phase | the model against the extracted block, transient at −40, 27 and 85 C | 0.02 deg |
| va_ac.bridge_error_mdeg | va_bridge | wien_core of the model against the extracted core, both on an ideal drive | ±0.5 mdeg |
| va_ac.sweep_error_mdeg | va_sweep | wien_bridge of the model against the sensor phase, the extracted core's phase less the committed lag at 3.3 V | ±5 mdeg |

The transient figures come from `signoff sim signoff/wien_bridge.toml va --corner tt` and the runs at the other supplies from the same command with `--at vdd=3.0,3.6`, all on 20 December 2026 with two measured periods.

| VDD | model less block at −40 C | at 27 C | at 85 C |
|---|---|---|---|
| 3.0 V | +2.138 mdeg | +2.131 mdeg | +2.126 mdeg |
| 3.3 V | +2.153 mdeg | +2.145 mdeg | +2.138 mdeg |
| 3.6 V | +2.164 mdeg | +2.158 mdeg | +2.156 mdeg |

With the benches' 1 ns clock edges the model agrees with the block within 2.2 mdeg everywhere, about a tenth of the row. Nearly all of that is the block's wiring around the core, which the model leaves out because it is drawn from wien_core alone (section Summed phase, Results). The model's lag does not follow the clock edge, so with other edges it is off by the change in the block's lag. `signoff sim signoff/wien_bridge.toml va_ac --corner tt` on the same day gave bridge_error_mdeg from 0.2031 to 0.2034 and sweep_error_mdeg from 0.2015 to 0.2034 over the 14 temperatures. The 0.2 mdeg is the depletion of the rppd body at the bridge's DC bias of 1.65 V, which ngspice's R3-CMC model has and the model leaves out, as the bridge model does ("Bridge model", section "Model against ngspice").

The planted fault va_no_lag writes zeros in place of the time constants, so the model drives its bridge without the lag. It needs no transient, since va_sweep catches it in the AC bench. In `signoff run signoff/wien_bridge.toml` on 20 December 2026 it gave sweep_error_mdeg from 104.81 to 125.01 mdeg, the lag less the 5.7 mdeg or so that the output resistance still gives.

### Hand checks

We ran an AC deck by hand at tt (not committed) with the extracted core and both modules of the model on the same drive at 500 kHz.

| check | by hand | model |
|---|---|---|
| whole model at 27 C against the bridge model of the same netlist less the tabled lag | −2.5178998° (−2.3972985° less 120.6013 mdeg) | −2.5178987° |
| lag of the model's drive, its wien_bridge phase less its wien_core phase, at −40 C | 110.5289 mdeg (table) | 110.5289 mdeg |
| the same at 27 C | 120.6013 mdeg | 120.6013 mdeg |
| the same at 85 C | 130.6560 mdeg | 130.6560 mdeg |

A lag counted twice would show 5.6 mdeg here, and a lag of the wrong sign 240 mdeg. The supply runs in the accuracy table hold the model to the block at 3.0 and 3.6 V as well as at 3.3 V. `tests/test_veriloga.py` also compiles a model written from a small netlist and holds ngspice's AC phase of both modules to the same nodal analysis in Python.

### Loading the model in ngspice

Compile the file with OpenVAF and load the result before the netlist is read, in a `.spiceinit` or in `spinit`, as the kit loads its own models. ngspice takes the `.spiceinit` of the folder it runs in, so a bench that copies the kit's must add the line to that copy, as our benches do.

```
openvaf --target_cpu generic views/veriloga/wien_bridge.va --output wien_bridge.osdi

* in .spiceinit
osdi /path/to/wien_bridge.osdi

* in the netlist
.model wien_bridge_va wien_bridge
nsensor ckp ckn outp outn vdd vss wien_bridge_va
```

An OSDI instance's name starts with N. The model reads the simulator's temperature through $temperature. In ngspice 45 a `reset` returns the temperature to the netlist's `.temp`, so a loop over temperatures sets `option temp` again after every reset. A transient of the model beside the extracted block ran twice as fast with `.option klu` as with ngspice's own solver.

### Not covered

The model is characterised at tt only. It has no mismatch, no noise and no supply current, and the depletion of the rppd body leaves it 0.2 mdeg off the extracted core. Its lag follows the drive bench's runs from −40 to 85 C and from 3.0 to 3.6 V, and beyond them it goes on straight, which no run has checked.

## CACE datasheet

The block's datasheet for CACE is `cace/wien_bridge.yaml`, in the datasheet format 5.2 of CACE 2.13.0 with the PDK ihp-sg13g2. It lists the pins, one default condition and seven parameters, and each parameter names an xschem testbench in `cace/templates` that CACE netlists and runs with ngspice. `scripts/cace.sh` starts CACE from the project's root with the settings below, and `make datasheet` runs the whole grid through it and writes the result tables into `doc/datasheet/cace`. The datasheet page that a user reads first is rendered from those tables, as section "Datasheet page" below describes.

### Testbenches

Each testbench draws the cell's symbol with the sources of the bench it follows, and its code block holds the corner include and the measurement. They measure what our benches measure, with the same stimuli.

| testbench | cell, as extracted | follows | parameters |
|---|---|---|---|
| ac.sch | wien_core | benches/ac.py for the zero-phase frequency, benches/sweep.sp for the phase at 500 kHz | f0_typical, f0, phase |
| zout.sch | driver_pair | benches/zout.sp | zout |
| power.sch | wien_bridge | benches/power.sp with benches/block_stimulus.sp | supply_current, supply_current_vdd |
| delay.sch | wien_bridge | benches/delay.sp with benches/block_stimulus.sp | delay |

The figures are after extraction (design review DR23). CACE's own netlist of the device is the schematic, which it captures again from xschem on every run, so the testbenches do not use it. Each of them includes the netlist that `signoff extract` writes into build/extracted for its cell, and its control block reads the first line of that file and stops ngspice with exit code 1 unless it says that Magic extracted it. `scripts/cace.sh` also hands xschem a copy of each symbol of `xschem/` as a primitive, as CACE does with the datasheet's own cell, because xschem would otherwise write the cell's schematic into the testbench netlist beside the extracted one. Our first trial run had that fault and gave 495.92 kHz at tt and 27 C, the schematic's figure that DR23 predicted.

CACE runs every combination of a parameter's conditions. So one condition, `corner`, takes tt, ss or ff and selects `cace/templates/corners/NAME.spice`, which holds that corner's three `.lib` lines (cornerMOShv, cornerRES and cornerCAP), its supply as corner_vdd and its temperature, as the locked limits file ties them. `tests/test_cace.py` holds the three files equal to the limits file. Temperature and VDD are conditions of their own only in the parameters that sweep them. The AC testbench sets the temperature with `option temp` after the corner's `.temp`, and the power testbench takes `vdd` from the parameter where one is given and the corner's supply otherwise.

### Parameters and results

A parameter carries the limits of the locked row that measures the same figure, and otherwise prints its figure with `any` as its limits. The results come from `make datasheet` on 20 December 2026 (CACE run RUN_2026-12-20_23-38-14), on the layout with the supply pins on the axis, and every parameter passed.

| parameter | conditions | runs | limits, from row | least | greatest |
|---|---|---|---|---|---|
| f0_typical | tt, 27 C | 1 | 350 to 700 kHz, f0 | 470.40 kHz | 470.40 kHz |
| f0 | each corner, −40, 27 and 85 C | 9 | 350 to 700 kHz, f0 | 387.06 kHz (ss, 85 C) | 581.53 kHz (ff, −40 C) |
| phase | each corner, the sweep's 14 temperatures | 42 | printed | −10.045° (ss, 85 C) | +5.950° (ff, −40 C) |
| zout | each corner's own point | 3 | at most 20 Ω, zout | 7.02 Ω (ff) | 13.91 Ω (ss) |
| supply_current | each corner's own point | 3 | at most 100 µA, supply_current | 29.43 µA (ss, 3.0 V) | 38.83 µA (ff, 3.6 V) |
| supply_current_vdd | tt, 3.0, 3.3 and 3.6 V | 3 | at most 100 µA, supply_current | 29.89 µA (3.0 V) | 37.84 µA (3.6 V) |
| delay | each corner's own point | 3 | skew at most 22 ps, delay_skew, and the delays and their difference printed | skew 0.0029 ps (tt) | skew 0.0051 ps (ss) |

The delays of the P and N chains run from 505.56 and 505.57 ps at ff to 795.96 and 795.97 ps at ss. The difference of the two is the layout's skew without mismatch, so it is printed only. The row delay_mismatch judges the 3 sigma of 40 Monte Carlo samples, which the datasheet does not run. The supply current row is set at 3.3 V, and the datasheet also holds its limit at the corners' own supplies. In CACE's summary, the typical value is the median over all runs of a parameter, not the value at the typical conditions.

The grid is 64 runs, 9 of them transients of the whole block. In the first run of the grid (RUN_2026-12-20_19-55-00), CACE with 8 jobs took 64 s on 8 cores, with 402 s of processor time, and CACE itself reported 60 s. The runs whose results were committed later had 6 jobs on 6 cores, and CACE reported 75 s and 74 s. From the times of each run's netlist and data file, a delay transient took 13 to 27 s and a power transient of three periods 48 to 58 s, with the other runs beside them.

### CI point

CI runs one parameter at one condition. `tests/test_cace.py` runs f0_typical through `scripts/cace.sh` and signoff's ac bench at tt with `signoff sim signoff/wien_bridge.toml ac --corner tt`, and the two must agree within 0.01 %. This is the second simulation of a kind of figure that signoff does not judge on a CACE run. On 20 December 2026 CACE gave 470.4026 kHz and signoff's values.csv 470.401 kHz, 3.4e-6 apart. The test took 22 s. That difference is the interpolation. The testbench finds the crossing with `meas`, straight between two points in frequency, and the ac bench goes straight in log frequency. With 400 points a decade the two differ by at most a step squared over 8, about 4e-6. The f0 parameter also agrees with the same signoff run at −40 and 85 C (474.759 against 474.758 kHz and 465.369 against 465.367 kHz), so the temperature condition reaches the deck. Another test copies the project with the schematic's netlist in place of the extracted core and checks that the testbench stops with its message.

### Not covered

The CACE datasheet runs no Monte Carlo, so the mismatch rows stay with signoff. It computes no sweep fit, residual or trim figure, which the sweep and trim benches give, and no Verilog-A figure. The datasheet page fits the phase table itself. Its temperatures and supplies are the grid above, and the whole-block transients run only at each corner's own point and at tt against VDD.

## Datasheet page

The datasheet that a user reads first is doc/datasheet/wien_bridge.md, with its three plots beside it. It covers wien_bridge and trim_rom. `python -m cavlet.datasheet render FOLDER` writes it with the jinja2 templates in cavlet/templates and draws the plots with matplotlib, in about 4 s. It reads only committed files.

| source | what the page takes from it |
|---|---|
| doc/datasheet/cace | f0, phase, output impedance, supply current and delays over corners, temperature and supply |
| doc/datasheet/signoff/wien_bridge.csv and trim_rom.csv | every specification row at every corner, as signoff's values.csv of a named run |
| doc/datasheet/signoff/trim_rom_address_timing.csv | the ROM's setup and hold times at each corner |
| signoff/NAME.toml and the limits files | corners, limits, stretch flags and the definition of each row |
| signoff/pending | the reason of each pending row, and the list of open items |
| views/lef/wien_bridge.lef and the two symbols | pins, directions and pin layers |
| cavlet/rom/contents.txt | the trim words, decoded as the ROM's reader decodes them |
| benches/sweep_curvature.toml, benches/drive_lag.toml, benches/read.sp | the fixed curvature, the drive lag table and the stated hold time |

`make build` renders the page into build/datasheet, and four [[rebuilt]] entries in signoff/wien_bridge.toml hold the committed page and plots equal to the ones just rendered. A change to any source above therefore needs `make datasheet-page` and a commit of the new page. The PNGs carry the generator in their text chunks and no date, and pyproject.toml pins matplotlib and Pillow, which write them, so that a rebuilt plot is equal byte for byte.

`make datasheet` makes every result again. It runs the CACE grid, then `signoff run CONFIG --only spec` on signoff/wien_bridge.toml and signoff/trim_rom.toml and `signoff sim signoff/trim_rom.toml address_timing`. It stores each run's figures in doc/datasheet/signoff after a first line that names the command, signoff's version and the date, and then it renders the page.

### Specification table

Each cell gives a row's values at one corner, as one number or as the range of the values that the row's bench printed there. The margin is the least distance of any value from the row's limits, so for a row with a maximum only it is taken from the greatest value, as signoff judges it. For delay_mismatch that is mean + 3σ, 13.28 ps, and the margin is 8.72 ps. Mean − 3σ is −12.93 ps, so here the greater value is also the larger in magnitude. On the earlier layout with side pins the two ends were 12.31 and −14.41 ps, and the magnitude would have left 7.59 ps against the 9.69 ps that the page showed. A row whose worst value lies outside its limits is shown as failing, or as missed for a stretch row. A row that signoff/pending names by its block and row name is also marked pending, and its reason follows the row's definition.

### Runs

The committed results come from one run of `make datasheet` on 20 December 2026, on a clean clone of the commit that adds the mirror check, after the supply pins moved onto the axis, with 6 jobs on 6 cores. It took 25.6 minutes, of which the CACE grid took 74 s. The run before it, on the side pins, took 26.5 minutes, with 75 s for CACE, 6.5 minutes for `signoff run signoff/wien_bridge.toml --only spec`, 1.5 minutes for the same on trim_rom and 15 minutes for the address timing.

The transient figures of two runs of the same tree differ in their fourth or fifth digit. The CACE supply current at ff was 38.514 µA in RUN_2026-12-20_19-55-00 and 38.550 µA in RUN_2026-12-20_21-21-15, and signoff's delay_skew at tt gave 1.2297, 1.2308 and 1.2342 ps in three runs. The AC figures repeat exactly. A new `make datasheet` therefore changes the page in its last digits, and the page is committed again with the run that made it.

### Phase fit against the sweep bench

The page fits the CACE phase table with the same code as the sweep bench (cavlet/temperature_fit.py) and the stored curvature. The CACE testbench and the sweep bench are separate simulations of the extracted core, so the fit is held against the sweep rows of the stored signoff run. The table below is from the committed results.

| corner | slope from CACE (mdeg/K) | sensitivity row (mdeg/K) | first-order residual from CACE (K) | residual row (K) | corrected residual from CACE (K) | residual_corrected row (K) |
|---|---|---|---|---|---|---|
| tt | −6.3236 | 6.3236 | 5.9736 | 5.9736 | 0.0275 | 0.0275 |
| ss | −6.3576 | 6.3576 | 5.9490 | 5.949 | 0.0346 | 0.0346 |
| ff | −6.2975 | 6.2975 | 6.0033 | 6.0033 | 0.0325 | 0.0325 |

The sensitivity row is the slope's magnitude. tests/test_datasheet.py holds the three pairs within 1 % and 0.002 K at every corner, and it also holds one cell of the rendered specification table and the trim error of the page to the stored run's figures.

### Not covered

The ROM has no LEF abstract, so the page gives its pin directions but no layers. The page states what else it leaves out in its own section "Not covered".

