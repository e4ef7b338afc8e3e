# cap_cmim array

The capacitor array holds the four capacitors of the Wien bridge, C_sP, C_pP, C_sN and C_pN. Together with the resistors they set f0, and the two halves must match, so the array is drawn in common centroid inside a ring of dummies. `cavlet/cmim_array.py` draws it and `xschem/cmim_array.sch` is its schematic.

## Units

A unit is one cap_cmim of 20.36 µm × 20.36 µm, placed through the kit's PCell. The kit's model gives it 1.5 fF/µm² × 414.5 µm² plus 40 aF/µm × 81.4 µm, which is 625.1 fF at the typical corner, so a capacitor of 16 units is 10.00 pF. The PCell's form adds 10 nm to each side and gives 625.7 fF, which is the value that the build prints. The PCell draws the MIM with a Metal5 bottom plate 0.6 µm larger on every side and a TopMetal1 top plate just inside the MIM, joined to it by an array of Vmim cuts.

The units sit on a pitch of 22.2 µm in both directions. That leaves 0.64 µm between neighbouring Metal5 plates, just over the 0.6 µm that "SG13G2 Layout Rules" ask between wide lines (rule Mn.f), and 2.04 µm between top plates against 1.64 µm for TopMetal1 (rule TM1.b).

## Placement

The 64 active units form an 8 × 8 array, and a ring of 36 dummy units brings it to 10 × 10, so every active unit sees a unit of the same size on all four sides. Each active column belongs to one half of the bridge. Letters a to d stand for C_sP, C_pP, C_sN and C_pN.

| column | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| half | P | N | N | P | N | P | P | N |

| row, from the top | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| P column | b | b | a | a | a | a | b | b |
| N column | d | d | c | c | c | c | d | d |

The P columns sit at positions 1, 4, 6 and 7, and the N columns at 2, 3, 5 and 8. Both sets average to the middle of the array, and the rows of each column are a palindrome, so every capacitor has its centroid at the array centre. Mirrored about the vertical axis, the array turns into itself with P and N exchanged. Each half therefore has one column next to the dummy ring and the same second moment about the axis, and a gradient across the array, straight or curved, moves both halves alike.

We keep the halves in separate columns because of what the wires cost. In Magic's extraction rules for this kit, a TopMetal2 track 2 µm wide that crosses a top plate adds about 2.3 fF between them, most of it fringe, and a Metal4 track that passes under a bottom plate adds about 3.6 fF. An early draft that mixed all four capacitors in every column, with every net running along every column, extracted 330 fF between XP and XN and 151 fF between the two mid nodes, and an ideal-element run with those values put f0 10 % low. With one half to a column, a wire only ever crosses plates of its own half or of VSS.

## Wiring

Top plates are wired on TopMetal2 over the units. Each active column carries two tracks 2 µm wide, 3 µm either side of its centre, one for each top-plate net of its half, and every unit drops to its own track through two TopVia2 cuts. The tracks run down past the array to four TopMetal1 buses, one for each top-plate net.

Bottom plates share their Metal5 wherever neighbours in a column are on the same net. The four C_s units in the middle of a column form one Metal5 strip, and a Metal4 track under the column centre takes that strip down to a Metal3 bus. The C_p units at the two ends of a column share their Metal5 with the dummy above or below them, and so with the dummy ring, which is on VSS. This is how the bottom plates of C_pP and C_pN reach VSS inside the array, with no wire under any other plate.

Each dummy ties its top plate to its own bottom plate through a TopMetal1 tab that leaves the MIM on the outer side of the ring and lands on the ring's Metal5 through two TopVia1 cuts. The ring's Metal5 reaches 5.8 µm below the lowest row and covers the two Metal3 bottom-plate buses there, so the top-plate buses further down see VSS above the mid-node buses instead of the buses themselves. A Via4 and Via3 stack at each lower corner takes VSS from the ring down to Metal3.

Every bus leaves the array as a vertical tail at the bottom edge, with the nets of the P half on the left and those of the N half on the right. A tail further out always belongs to a bus higher up, so no tail crosses another bus of its own layer.

## Array check

`make check-arrays` checks this array as the rppd array notes describe in their section "Array check". Here a unit belongs to the capacitor whose pin (CSP_T, CPP_T, CSN_T or CPN_T) its top plate reaches, a dummy has both plates on VSS, and every active unit needs a unit on all four sides, so the four corner dummies are counted but not judged. On the drawn array it printed a centroid offset of 0.0 nm for all four capacitors and 36 dummies, with 4 beside the units of each C_s and 12 beside those of each C_p.

## Ports

| port | layer | place |
|---|---|---|
| CSP_T, CPP_T | TopMetal1 | bottom edge, left |
| CSP_B | Metal3 | bottom edge, left |
| CSN_T, CPN_T | TopMetal1 | bottom edge, right |
| CSN_B | Metal3 | bottom edge, right |
| VSS | Metal3 | bottom edge, far left |

## Results

All figures below come from `signoff run signoff/wien_bridge.toml` with signoff 1.6c on 19 December 2026, at the commit that adds this note.

| item | result |
|---|---|
| DRC, LVS, PEX | pass |
| bounding box | 226.16 µm × 243.56 µm, 55084 µm² |
| wiring capacitance | 1317 fF |

The node capacitances that matter are those of the bridge nodes, and we read them from the extracted netlist of wien_core, where the two top-plate nets of a half are one node. They are listed in the design notes of wien_core.

## Open points

The buses below the array are the one part that is not mirrored. The CSP_T bus lies nearest the array and the CSN_T bus furthest from it, and XP ends up 11.7 fF above XN in the extraction of wien_core. That is 0.12 % of C_p and has no temperature coefficient of its own, so it shows as a fixed phase offset between the halves, which the one-point trim takes out.
