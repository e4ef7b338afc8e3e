# Sensor bridge block

wien_bridge is the whole sensor front end as one laid-out cell: the two drivers, the bridge core and a supply ring around them. `cavlet/wien_bridge.py` draws it, `xschem/wien_bridge.sch` is its schematic and `xschem/wien_bridge.sym` is the symbol that we hand over. The clocks CKP and CKN enter at the side edges, each driver chain buffers one of them onto DP or DN, and the bridge core turns the drive into the output currents at OUTP and OUTN, which leave at the bottom edge.

## Placement

The block follows "Floorplan of the sensor bridge". wien_core sits at the origin with the capacitor array on top and the resistor array under it. driver_pair is placed on the same vertical axis, so each chain sits beside the resistor array. The supply straps of driver_pair run under the resistor array from one chain to the other, so the pair sits 0.6 µm lower than the bottom of the resistor array's guard ring.

| connection | how it is drawn |
|---|---|
| DP, DN | each driver output climbs from its Metal2 strap to Metal4 and rises 32.05 µm straight to the core's input pin |
| CKP, CKN | the driver inputs climb to Metal4 where they leave driver_pair and cross the ring to the side edges |
| OUTP, OUTN | the core's Metal4 outputs drop across the driver straps and the ring to the bottom edge |
| VDD | the driver pair's Metal2 strap runs out to the ring at both sides |
| VSS | the driver pair's Metal3 strap runs out to the ring at both sides, and a Metal3 tab joins each lower corner of the capacitor array to the ring |

The build prints the length of both driver wires and stops when they differ by more than one database unit. They are mirror images, since the drivers and the core's input pins sit 33 µm either side of the axis at the same height. The rest of each drive path, from the core's input pin to the resistor array, is the core's channel wire of 57.05 µm on each side ("Bridge core", section Placement).

The ring is 5 µm wide and lies 2 µm outside everything else. VDD is on Metal2 and VSS on Metal3 directly above it, so the two rings take the width of one. Its pins sit on the left and right edges at the height of the driver straps, so each chain draws its supply from the pin on its own side over the same path. The only wires of the top cell that are not mirror images about the axis are the output drops, because the resistor array puts OUTN at 120.23 µm and OUTP at 128.93 µm.

## Ports

| port | direction | layer | place |
|---|---|---|---|
| CKP | input | Metal4 | left edge |
| CKN | input | Metal4 | right edge |
| OUTP | output | Metal4 | bottom edge |
| OUTN | output | Metal4 | bottom edge |
| VDD | supply | Metal2 | ring, left and right edges |
| VSS | ground | Metal3 | ring, left and right edges |

The top cell also labels DP, DN, XP and XN on Metal4, so that benches can probe them on the extracted block and under a layout fault. They are not ports.

## Extraction

wien_bridge is extracted with parasitics = "rc", as driver_pair and wien_core are, so the benches on the block see the same devices as those on its parts. Magic's resistance extraction ran on the whole block, so no 'tool:' row stands in. These figures come from `signoff run signoff/wien_bridge.toml -v` on the commit that adds the block.

| item | result |
|---|---|
| DRC, LVS, PEX | pass, 57 devices after parallel fingers and series units are merged |
| extracted netlist | 204 devices (68 MOS fingers, 36 rppd units, 100 cap_cmim units), 1306 resistors and 765 capacitors |
| wiring capacitance | 2738 fF |
| bounding box | 240.16 µm × 356.21 µm, 85547 µm² |

A transient of the extracted block at tt with a 1 ns maximum step takes about 4.5 s for each microsecond of simulated time on one ngspice thread, which is 9 s a drive period.
