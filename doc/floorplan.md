# Floorplan of the sensor bridge

The area row judges the bounding box of wien_bridge, at most 100000 µm², so the block is planned as one rectangle before its parts are drawn. It is symmetric about its vertical axis. The capacitor array sits on top, the resistor array is centred below it, and one driver sits on each side of the resistor array, so DP and DN reach the bridge by wires of equal length.

```
      |<------------------------ 238.2 ------------------------>|
      +---------------------------------------------------------+  ---
      |  supply ring, Metal2 and Metal3                 6.0     |   ^
      |   +-------------------------------------------------+   |   |
      |   |                                                 |   |   |
      |   |            cmim_array  226.2 x 243.6            |   |   |
      |   |                                                 |   |   |
      |   +-------------------------------------------------+   |   |
      |   |            channel  226.2 x 13.9                |   |  345.1
      |   +-----------------+---------------+---------------+   |   |
 CKP  |   | driver P        | rppd_array    | driver N      |   |  CKN
      |   | 86.0 x 75.6     | 54.1 x 75.6   | 86.0 x 75.6   |   |   |
      |   +-----------------+---------------+---------------+   |   |
      |                      OUTP     OUTN                      |   v
      +---------------------------------------------------------+  ---
```

## Dimensions

The widths and heights of the capacitor array, the channel and the resistor array are those of the drawn wien_core. The driver strips are what is left beside the resistor array within the width of the capacitor array. The supply ring was a budget when this plan was made. Section Drawn block below compares the plan with the block as drawn.

| part | width | height | source |
|---|---|---|---|
| cmim_array | 226.16 µm | 243.56 µm | drawn |
| routing channel | 226.16 µm | 13.90 µm | drawn |
| rppd_array | 54.12 µm | 75.60 µm | drawn |
| one driver strip | 86.02 µm | 75.60 µm | space beside the resistor array |
| wien_core as a whole | 226.16 µm | 333.06 µm | drawn, 75325 µm² |
| supply ring and clearance | 6.0 µm on each side | | budget |
| wien_bridge | 238.16 µm | 345.06 µm | 82180 µm² |

The block comes to 82180 µm², 18 % below the limit of 100000 µm². "cavlet architecture", section Budgets, estimated about 0.083 mm², and the drawn parts agree with it. The capacitor array is narrower than the 232 µm estimated there because its pitch is 22.2 µm rather than 23.2 µm, since no TopMetal1 track runs between its units. The resistor array is taller than planned (75.6 µm against 71 µm), which sets the height of the driver strips.

## Drivers

Each driver strip is 86.0 µm × 75.6 µm and holds one four-stage chain in its own NWell and tap ring. The drawn chain is 32.86 µm × 70.85 µm, with fingers of 25 µm (nmos) and 37.5 µm (pmos) in the last stage, and its inner edge is 36 µm from the axis (see "Driver pair"). driver_pair adds a band 6 µm high under both chains for its VDD and VSS straps, which run under the resistor array from one chain to the other. That band is not yet in the block's height above. If the drivers need more height than the strip gives, the block may grow by up to 74 µm in height before it reaches the limit.

The DP and DN pins of wien_core sit 33 µm either side of the axis, 4 µm below the top of the resistor array, inside the driver strips, where the driver outputs come up to them.

## Pins

| pin | edge |
|---|---|
| CKP | left |
| CKN | right |
| OUTP, OUTN | bottom, where they leave the resistor array |
| VDD, VSS | supply ring, bottom edge on the axis |

## Drawn block

The drawn wien_bridge ("Sensor bridge block") keeps this plan, and its bounding box is 4 % larger than the estimate. The area row passes with 15 % to spare (`signoff run signoff/wien_bridge.toml -v` on the commit that adds the block).

| | width | height | area |
|---|---|---|---|
| estimate above | 238.16 µm | 345.06 µm | 82180 µm² |
| drawn | 240.16 µm | 356.21 µm | 85547 µm² |
| limit | | | 100000 µm² |

Two things make up the difference. The ring and its clearance take 7 µm on each side instead of the 6 µm budget, which adds 2 µm to the width and to the height. The supply straps of driver_pair, which the estimate left out, run under the resistor array and need 9.15 µm below it (8.55 µm of VDD strap and 0.6 µm of clearance). The strips beside the resistor array hold more than the chains need, but the capacitor array sets the width of the block in any case.
