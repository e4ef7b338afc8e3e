# Primitives and their test cases

Every block of the sensor tile is drawn from five primitives in `cavlet/primitives.py`: `rppd`, `rhigh`, `cmim` and `hv_mos` for sg13_hv_nmos and sg13_hv_pmos. Each one places the kit's SG13_dev PCell and hands back the cell with what a block wires to, the Metal1 heads of a resistor or the gate, source and drain straps of a transistor. Before anything is drawn, each primitive holds its sizes to the ranges of the kit's PCell forms. It reads these from the kit's PCell settings, so a size that the kit's own form would refuse is refused here with the parameter's name and its range, and nothing is drawn. For example, `rppd(layout, 0.45, 10)` raises "rppd: w 0.45 um is outside the kit's range of 0.5 to 1000 um".

| primitive | sizes checked |
|---|---|
| rppd, rhigh | w, l and ps within the kit's range and on the 5 nm grid, and b a whole number from 0 to 100 |
| cmim | w and l from 1.14 to 1000 µm, on the 5 nm grid |
| hv_mos | finger width at least 0.3 µm and l within the kit's range, both on the 5 nm grid, and 1 to 100 fingers |

One more rule comes from the PCells themselves. With an even number of bends and a poly space of 0.4 µm or more, the resistor PCells draw a broken device, so we refuse that combination too. The MOS PCells give a largest finger width of 10 µm in their settings, but the driver pair uses 25 µm and 37.5 µm fingers and signs off clean, so we check only the lower bound there.

## Test cases

Each primitive is signed off on its own in small test cases. The list is `CASES` in `cavlet/cases.py`, and `tests/test_primitive_cases.py` writes every case into `tests/cases` through `scripts/write_cases.py`, as a GDS file and a schematic netlist. The GDS files are not committed. The netlists are, and the test fails when the committed copy differs from what the list now writes. The writer takes the kit's name, ihp-sg13g2 unless told otherwise, and stops with a message when no kit of that name is under PDK_ROOT or when KLayout loaded its PCells from another kit. The same test holds the cells of `signoff/primitives.toml` and the cells of each unit bench to the list, and it measures each case's layout (resistor body, MIM plate, gate count and gate size) against its listed sizes.

| case | device | w (µm) | l (µm) | bends or fingers |
|---|---|---|---|---|
| rppd_w0p5_l10 | rppd | 0.5 | 10 | straight |
| rppd_w2_l30p59 | rppd | 2 | 30.59 | straight, the bridge unit |
| rppd_w1_l10_b1 | rppd | 1 | 10 | bent once |
| rhigh_w0p5_l10 | rhigh | 0.5 | 10 | straight |
| rhigh_w1_l10 | rhigh | 1 | 10 | straight |
| rhigh_w0p5_l10_b1 | rhigh | 0.5 | 10 | bent once |
| cmim_w20p36 | cap_cmim | 20.36 | 20.36 | the bridge unit |
| cmim_w5 | cap_cmim | 5 | 5 | |
| hv_nmos_w1_f1 | sg13_hv_nmos | 1 | 0.45 | 1 finger |
| hv_nmos_w8_f4 | sg13_hv_nmos | 8 | 0.45 | 4 fingers |
| hv_pmos_w1_f1 | sg13_hv_pmos | 1 | 0.40 | 1 finger |
| hv_pmos_w12_f4 | sg13_hv_pmos | 12 | 0.40 | 4 fingers |

A case is the device inside a closed p+ substrate ring, 1 µm clear of the device's own layers, which is the VSS port. The ports are labelled on the metal where a block would connect.

| device | ports | where |
|---|---|---|
| rppd, rhigh | PLUS, MINUS, VSS | the two Metal1 heads, bottom or left head first. The body sits on the substrate, so it is VSS |
| cap_cmim | PLUS, MINUS, VSS | PLUS on the TopMetal1 top plate, MINUS on the Metal5 border below it |
| sg13_hv_nmos | D, G, S, VSS | drains joined on Metal2 above the gate strap, sources joined on Metal2 below the Activ. The bulk is the substrate |
| sg13_hv_pmos | D, G, S, VSS | as the nmos, but the sources reach the well tap under the device, so the NWell is S |

The PCell draws the top plate of a cap_cmim on TopMetal1 just wider than the MIM for a small unit and just inside it for the 20.36 µm unit, so the PLUS pin takes the drawn TopMetal1 box.

## Unit benches

The benches unit_rppd, unit_rhigh and unit_cmim run `benches/unit.py` on the extracted netlist of every case of their device, side by side in one deck, at the typical corner and 27 C. A case's PLUS is driven, its MINUS is held at 0 V by a source of its own and VSS is grounded. The current in the MINUS source is what passes through the device, so neither substrate leakage nor the capacitance from PLUS to the substrate enters the figure. Resistors get an operating point at 10 mV, which keeps the r3_cmc bodies clear of velocity saturation and depletion. Capacitors get one AC point at 1 MHz, where C is the imaginary part of that current over 2πf. Each bench prints error_pct, the magnitude of the extracted value less the PCell's value, relative to the PCell's value.

The PCell's value is what the kit's PCell form computes for the case, `CbResCalc` for a resistor and `CbCapCalc` for a capacitor. We compute it in `resistor_ohms` and `capacitor_farads` from the kit's PCell settings, and `test_pcell_values_are_the_kit_forms` holds both against the kit's own functions, run inside KLayout, within 1e-9 for every case.

## Hand checks

The form and the simulation do not use the same width. For rppd the form takes the body on w + 6 nm, but the kit's subcircuit widens it by 6 nm and its model card by another xw = 6 nm, so the simulation sees w + 12 nm. For rhigh the offset is −40 nm in the form, and −40 nm twice in the simulation, w − 80 nm in all (design review DR13). The hand values therefore use the simulation's widths.

The bridge unit rppd_w2_l30p59 is 30.59 / 2.012 = 15.204 squares of 260 Ω/sq, or 3952.98 Ω, plus two heads of 35 Ω·µm / 2 µm = 17.5 Ω each, so 3987.98 Ω in all. The form gives 30.59 / 2.006 squares, 3964.81 Ω, plus the same 35 Ω of heads, or 3999.81 Ω. The expected error is then 0.30 %.

For rhigh_w0p5_l10 the same steps give 1360 Ω/sq × 10 / 0.42 + 2 × 80 Ω·µm / 0.5 µm = 32381.0 + 320 = 32701.0 Ω in simulation and 1360 × 10 / 0.46 + 320 = 29885.2 Ω from the form, an expected error of 9.42 %. At 1 µm width the squares are 10 / 0.92 against 10 / 0.96, so 14942.6 Ω against 14326.7 Ω, or 4.30 %.

The capacitor unit cmim_w20p36 is 1.5 fF/µm² × 20.36² µm² = 621.79 fF of area plus 40 aF/µm × 4 × 20.36 µm = 3.26 fF of perimeter, which is 625.05 fF. The form adds 10 nm to each side and gives 1.5 × 20.37² + 0.04 × 4 × 20.37 = 625.67 fF. Magic adds the wiring capacitance between the plates, 1.53 fF, so we expect 626.58 fF, or 0.15 % over the form.

`tests/test_unit_bench.py` runs the bench on the schematic netlists of the cases, with the kit's typical models. It holds rppd_w2_l30p59 to 3987.98 Ω, rhigh_w0p5_l10 to 32701.0 Ω and cmim_w20p36 to 625.05 fF, each within 0.02 %, and the two resistors' error_pct to the expected errors above. A factor of 2 in the test voltage or in 2πf, or a current of the wrong sign, fails there.

## Results

These figures come from `signoff run signoff/primitives.toml` with signoff 1.6c on 20 December 2026, at the commit that adds this note. Every case passed DRC, LVS and PEX, and the run ended SIGNOFF PASS.

| case | extracted | PCell form | error_pct |
|---|---|---|---|
| rppd_w0p5_l10 | 5218.13 Ω | 5278.34 Ω | 1.14 |
| rppd_w2_l30p59 | 3987.98 Ω | 3999.81 Ω | 0.30 |
| rppd_w1_l10_b1 | 5534.00 Ω | 5566.59 Ω | 0.59 |
| rhigh_w0p5_l10 | 32701.0 Ω | 29885.2 Ω | 9.42 |
| rhigh_w1_l10 | 14942.6 Ω | 14326.7 Ω | 4.30 |
| rhigh_w0p5_l10_b1 | 67275.1 Ω | 61452.9 Ω | 9.47 |
| cmim_w20p36 | 626.59 fF | 625.67 fF | 0.15 |
| cmim_w5 | 38.71 fF | 38.45 fF | 0.66 |

The narrow rhigh cases sit at 9.42 % and 9.47 % against the 10 % limit. That margin is the kit's own, since the form and the simulation disagree about the width, and we keep both cases in the list so that a change in the kit or in our drawing that moves them shows up here first. On eight cores the run's checks took 16 s, most of it DRC.

The MOS cases have no unit bench. They are signed off on DRC, LVS and PEX only, and the rows of the specification judge only resistors and capacitors. Every figure is measured at the typical corner and 27 C, as the rows ask, since the PCell's value is a typical one.
