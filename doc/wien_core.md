# Bridge core

wien_core is the passive part of the sensor: the capacitor array and the resistor array wired as the two halves of the Wien bridge. `cavlet/wien_core.py` draws it and `xschem/wien_core.sch` is its schematic. In the P half, R_sP runs from DP to the mid node MP, C_sP from MP to XP, C_pP from XP to VSS and R_pP from XP to OUTP. The N half is the same with DN, MN, XN and OUTN. The first integrator holds OUTP and OUTN at a virtual ground, so the output currents are V(XP)/R_pP and V(XN)/R_pN.

## Placement

The capacitor array sits on top and the resistor array is centred under it on the same vertical axis. Between the two runs a routing channel 13.9 µm high, with horizontal runs on Metal3 and vertical ones on Metal4. The top-plate tails of each half are joined on TopMetal1 under the capacitor array and taken down to Metal4 through TopVia1, Metal5 and Via4.

| net | capacitor array | resistor array |
|---|---|---|
| DP | | RSP_A |
| MP | CSP_B | RSP_B |
| XP | CSP_T, CPP_T | RPP_A |
| OUTP | | RPP_B |
| DN | | RSN_A |
| MN | CSN_B | RSN_B |
| XN | CSN_T, CPN_T | RPN_B |
| OUTN | | RPN_A |
| VSS | VSS | guard ring |

The resistor array is not a mirror image of itself with P and N exchanged, so its terminals do not sit in mirrored places, and a P route is not simply the mirror of its N route. Instead we make both routes of each pair the same length. Every route between the arrays runs down all the way, so the two halves can differ only in their horizontal runs. The shorter route of each pair first turns outwards by half the difference on an upper track and then crosses on its own track. DP and DN come up from pins either side of the axis and go down again to the resistor array, so there the longer horizontal run gets a lower track. The build prints each pair.

| pair | channel wire |
|---|---|
| DP, DN | 57.05 µm each |
| MP, MN | 118.23 µm each |
| XP, XN | 104.43 µm each |
| OUTP, OUTN | 74.60 µm each |

OUTP and OUTN drop straight over the resistor array on Metal4 to its bottom edge.

## Ports

| port | layer | place |
|---|---|---|
| DP | Metal4 | left of the resistor array, 33 µm from the axis |
| DN | Metal4 | right of the resistor array, 33 µm from the axis |
| OUTP, OUTN | Metal4 | bottom edge of the resistor array |
| VSS | Metal3 | bottom left corner of the capacitor array |

XP and XN carry labels on Metal4 so that benches can probe them. They are not ports.

## AC bench

`benches/ac.py` is a command bench that signoff runs once for each corner and temperature. It writes an AC deck around the extracted netlist, drives DP and DN from an ideal differential source with both at VDD/2, and holds OUTP and OUTN at VDD/2 through 0 V sources whose currents are the outputs. It sweeps from 100 kHz to 3 MHz at 400 points a decade and finds the frequency where the phase of (I(OUTP) − I(OUTN)) / (V(DP) − V(DN)) passes through zero, interpolating in log frequency. Only steps where the real part stays positive count, so a bridge whose outputs are swapped, which sits near 180 degrees, gives no frequency at all. No crossing, or more than one, fails the run. The search reaches 3 MHz because the cap_half fault puts f0 above 1.1 MHz at ff. It then runs one more point at 500 kHz and prints the phase there, the phase of our bridge model on the same netlist and model_error_deg, the size of their difference. The model and the temperature sweep have their own note, "Bridge model and temperature sweep".

## Hand check

By the kit's expressions an rppd unit of 2 µm × 30.59 µm at the typical corner and 27 C is 260 Ω/sq × 30.59 / 2.012 squares plus two heads of 17.5 Ω, or 3988.0 Ω, so a resistor is 31.90 kΩ. A capacitor is 16 × 625.1 fF = 10.00 pF. With ideal elements f0 = 1/(2π · 31.90 kΩ · 10.00 pF) = 498.8 kHz.

The extracted core adds capacitance at the bridge nodes. In the differential drive the coupling between the two halves counts twice, so the mid node sees 182.8 fF to VSS plus 2 × 43.9 fF, or 271 fF, and XP sees 148.6 fF plus 2 × 72.6 fF, or 294 fF, with 44.1 fF more across C_s. Put into the bridge's transfer function, these move the zero-phase point to 478.0 kHz. signoff measured 473.5 kHz at tt and 27 C when the core was extracted with capacitance only. The last 1 % is the rppd model's own capacitance to the body (3.67 fF at each end of a unit) and the wiring inside the resistor array, which are spread along the resistors. With wire resistance extracted as well, each resistor gains about 270 Ω of straps and contacts and f0 falls to 470.4 kHz. A factor of 2 in R or C, or R and C swapped, would be far outside this.

## Results

All figures below come from `signoff run signoff/wien_bridge.toml -v` with signoff 1.6c on 19 December 2026, with the core extracted with parasitics = "rc".

| item | result |
|---|---|
| DRC, LVS, PEX of wien_core | pass |
| bounding box | 226.16 µm × 333.06 µm, 75325 µm² |
| wiring | 1244 fF and 504 resistors |

f0 in kHz, limit 350 to 700:

| corner | −40 C | 27 C | 85 C |
|---|---|---|---|
| tt | 474.8 | 470.4 | 465.4 |
| ss | 394.9 | 391.3 | 387.1 |
| ff | 581.5 | 576.2 | 570.1 |

The lowest value, 387.1 kHz at ss and 85 C, is 10.6 % above the limit. f0 falls with temperature because rppd has a positive TC.

With the cap_half fault, which builds the capacitor array with four active rows instead of eight, f0 moves to 922.7 kHz at tt and 27 C, 760.5 kHz at ss and 85 C and 1138.5 kHz at ff and −40 C, all numbers and all outside the limit, so spec:f0 catches it.

Bridge node capacitance in the extracted netlist, summed over the pieces of each net:

| node | total | to VSS | to the other half | other |
|---|---|---|---|---|
| XP | 271.2 fF | 148.6 fF | 72.6 fF to XN | 44.1 fF to MP |
| XN | 259.5 fF | 141.1 fF | 72.6 fF to XP | 41.4 fF to MN |
| MP | 275.8 fF | 182.8 fF | 43.9 fF to MN | 44.1 fF to XP |
| MN | 273.9 fF | 182.2 fF | 43.9 fF to MP | 41.4 fF to XN |

## Open points

The parasitics lower f0 by 5.1 % against the schematic, where "cavlet architecture", section Budgets, allows about 2 %. `signoff sim signoff/wien_bridge.toml ac --schematic` gives 495.9 kHz at tt and 27 C, 406.2 kHz at ss and 85 C and 616.5 kHz at ff and −40 C on the schematic netlist. The f0 row still holds with 10.6 % to spare at its worst point. Of the 5.1 %, 0.65 % came with the wire resistance, much of it the contact resistance that Magic puts at each rppd head, which may be more than the kit's rppd model expects. "Bridge model and temperature sweep", section Extraction, gives the figures.
