# rppd array

The rppd array holds the four resistors of the Wien bridge, R_sP, R_pP, R_sN and R_pN. They set the bridge's temperature coefficient, and the two halves must match, so the array is drawn in common centroid with dummies and a guard ring. `cavlet/rppd_array.py` draws it and `xschem/rppd_array.sch` is its schematic.

## Units

Each resistor is 32 kΩ made of 8 series units of rppd, 2 µm wide and 30.59 µm long. By the kit's model a unit is 260 Ω/sq × 30.59 / 2.006 squares plus two contact heads of 35 µΩ·m / 2 µm each, which is 3964.8 + 35.0 = 3999.8 Ω. The kit's PCell reports the same value, so a resistor is 32.00 kΩ at the typical corner.

## Placement

The 32 active units sit in two rows of 16, with one dummy at each end of each row, so there are 36 units in all at a pitch of 2.9 µm. Letters A to D stand for R_sP, R_pP, R_sN and R_pN.

| row | order |
|---|---|
| upper | dummy, A B C D D C B A A B C D D C B A, dummy |
| lower | dummy, D C B A A B C D D C B A A B C D, dummy |

Each row is a palindrome, and A and D swap places between the rows, as do B and C. So every resistor has its centroid at the array centre, and every active unit has the same two neighbours on the short sides, apart from the units next to a dummy. Both heads of every dummy are strapped to the ring on Metal1. Every body terminal is the substrate, which the ring ties to VSS.

## Series straps

The units of a resistor run in series through three routing channels. The upper channel lies above the upper row, the middle one between the rows and the lower one below the lower row. A unit's head reaches its channel by a vertical Metal1 stub, and the strap runs horizontally on Metal2. Stubs of the upper row use the left half of their column and stubs of the lower row the right half, so two stubs never meet in the middle channel.

The order of each chain is chosen so that both terminals of every resistor come out in the upper channel and every resistor has the same strap length. The horizontal straps of each resistor add up to 29 unit pitches. In the middle channel the two stubs of a strap always add up to the channel height, whatever its track. In the outer channels both stubs of a strap come from the heads, so the tracks there are assigned so that the track numbers of each resistor's outer straps add up to the same value. From the geometry, a resistor has 29 × 2.9 + 7 × 0.5 = 87.6 µm of Metal2, 4 × 4.8 = 19.2 µm of stubs in the middle channel and 3 × 2.0 + 1.4 × 4 = 11.6 µm in the outer channels. That is 118.4 µm, and the generator reports 118.40 µm for each of the four resistors.

Every unit has the PCell's own contact heads, so all resistors have the same number of contacts. The terminals rise through a Via1 and Via2 stack to Metal3 and leave at the top edge.

## Guard ring

A closed ring of p+ Activ, 0.6 µm wide, with a row of contacts and Metal1 over it, surrounds the array and carries the VSS pin. Its pSD keeps at least 0.41 µm from the units' EXTBlock, against 0.31 µm in "SG13G2 Layout Rules", rule EXTB.c. `make check-rings` counts the closed rings around the array's rppd bodies and fails when there is none. The planted fault no_guard_ring removes the ring in the generator and must make it fail.

## Array check

LVS drops the dummies as shorted devices, so it cannot tell whether they are drawn. `make check-arrays` therefore reads the GDS of both arrays and checks the placement itself. It works out from the layout which unit belongs to which resistor, so a unit swapped between two resistors shows up even when every strap is still in order. Each rppd instance is a unit. The check extracts the nets from Metal1 up and follows each resistor from its _A pin through the series straps to its _B pin, and a unit with both heads on VSS is a dummy. When something cannot be traced, for example a chain that branches or a unit that is in no chain and not on VSS, the check stops with exit status 2 and does not pass.

For each resistor the check prints the distance of its centroid (the mean of its unit centres) from the centre of the bounding box of the 32 active units, and fails when it is more than 10 nm. We take the active units for the centre, so that a missing dummy cannot move the centre and is left to the dummy rule.

The dummy rule follows the placement. Every active unit must have a unit beside it at one pitch on the left and on the right in its row. For the two end units of a row these are the dummies. The rows are kept apart by the middle channel, so the rule asks for nothing above or below. For every unit without a neighbour the check prints a line such as `rppd_array: RSP unit in row 1, column 1 has no unit to its left`, with rows counted from the top and columns from the first active unit, and fails.

On the drawn array `make check-arrays` printed these figures, and it takes about 0.3 s an array.

| resistor | centroid offset | units | dummies beside its units |
|---|---|---|---|
| R_sP (RSP) | 0.0 nm | 8 | 2 |
| R_pP (RPP) | 0.0 nm | 8 | 0 |
| R_sN (RSN) | 0.0 nm | 8 | 0 |
| R_pN (RPN) | 0.0 nm | 8 | 2 |

As a hand check, two neighbouring units of different resistors that trade places each move their resistor's centroid by one pitch over eight units, 2.9 µm / 8 = 362.5 nm. The swapped copies in `tests/test_centroid.py` print exactly that. There are 4 dummies in all. R_sP ends the upper row and R_pN the lower one, so each bridge half has two units next to a dummy. The planted fault no_dummies draws the array without its dummies, and the check must then fail with the line quoted above.

## Ports

| port | layer | place |
|---|---|---|
| RSP_A, RSP_B | Metal3 | top edge |
| RPP_A, RPP_B | Metal3 | top edge |
| RSN_A, RSN_B | Metal3 | top edge |
| RPN_A, RPN_B | Metal3 | top edge |
| VSS | Metal1 | lower side of the ring |

## Results

All figures below come from `signoff run signoff/wien_bridge.toml` with signoff 1.6c on 19 December 2026, at the commit that adds this note, unless the row says otherwise.

| item | result |
|---|---|
| DRC, LVS, PEX | pass |
| bounding box | 54.12 µm × 75.60 µm, 4091.5 µm² |
| wiring capacitance | 360 fF |
| r_mismatch, σ of 40 samples at tt | 0.0747 % (limit 0.2 %) |
| no_guard_ring fault | caught |
| no_dummies fault | caught, in `signoff run signoff/wien_bridge.toml --only faults` |
| strap length of each resistor | 118.40 µm, reported by `make build` |

The rmatch bench drives 10 µA into the A end of each resistor with the B end and the body on ground, and prints the difference of R_sP + R_pP and R_sN + R_pN relative to their mean. A first run of the sample at seed 1 gave 31.96, 31.92, 31.95 and 31.91 kΩ for the four resistors, within 0.3 % of the hand value. For a hand check of the spread we start from the plan's figure of σ = 0.10 % for the difference of two single resistors. A half is two resistors in series, twice the area, so its difference should have σ of about 0.10 / √2 = 0.071 %. The 40 samples gave 0.0747 %, which agrees within the scatter of a 40-sample estimate (about ±11 %).

## Open points

The extracted netlist carries capacitance only, so the strap resistance does not reach the simulation. Worked out from the drawn squares, it is about 19 Ω of Metal2 (219 squares at 88 mΩ/sq) and 7 Ω of Metal1 stubs (62 squares at 110 mΩ/sq) per resistor, with the typical sheet values of "SG13G2 Process Specification", plus 14 Via1 cuts. That is near 0.08 % of 32 kΩ, and it is the same for every resistor by construction, so it cancels between the halves. The plan's floorplan gives the array with its ring as about 60 µm × 71 µm. Ours is narrower and taller, which the floorplan of the whole block will take into account.
