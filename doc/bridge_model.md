# Bridge model and temperature sweep

The sensor is accepted on two studies of the bridge core wien_core. The first holds the phase that ngspice gives at f_drive = 500 kHz against a model of our own, fed the same extracted netlist. The second sweeps the phase from −40 to 85 C and fits it, which gives the sensitivity and the residual that the trim has to live with. This note covers both, with the figures of the signoff run of 19 December 2026 (signoff 1.6c, `signoff run signoff/wien_bridge.toml -v`) unless a row says otherwise.

## Extraction

wien_core is now extracted with parasitics = "rc", as the whole block will be, so the core that the model and the sweep see has the same devices as the block (design review DR11). Magic's resistance extraction ran without trouble on it, so no 'tool:' row was needed. The netlist has 136 devices, 504 wire resistors and 1244.3 fF of wiring capacitance.

In an rc netlist signoff sets postsim = 1 on every rppd, and the kit then takes a smaller head resistance and end capacitance, on the understanding that the extraction supplies the rest. With "c" extraction f0 at tt and 27 C was 473.5 kHz. With "rc" it is 470.4 kHz (`signoff sim signoff/wien_bridge.toml ac --corner tt`).

One thing to keep an eye on is how much Magic puts at each joint between two rppd units. Each head of the kit's rppd PCell has a single contact bar 1.86 µm × 0.16 µm, and the extracted netlist has 25.9 Ω between two joined heads, strap included. Measured on the model's network at DC, the wiring adds 282 Ω to R_sP, 259 Ω to R_pP, 289 Ω to R_sN and 255 Ω to R_pN, about 0.85 % of each resistor. The kit's postsim convention expects 2.25 Ω of contact at each head of a 2 µm unit (4.5 µΩ·m/w), and our own count of the straps in "rppd array" gives about 26 Ω for a whole resistor. So the extraction probably carries more contact resistance than the kit's model assumes. Model and ngspice read the same netlist, so this does not touch model_error, but it moves the phase at tt by −0.33 degrees (the model with every wire resistor set to 1 mΩ gives −2.069 degrees against −2.397). We have not settled which figure is right.

## Model

`cavlet/bridge_model.py` builds the model from two inputs, the extracted netlist and the header of the run. It reads the header's `.lib` and `.include` lines and parses the same model files and corner sections that ngspice loads. Every parameter expression of the kit is turned into a sympy expression and evaluated with the instance's values, so nothing is typed in again. `cavlet/spice.py` holds the parsing.

The netlist is flattened into resistors and capacitors. Each value is a sympy expression in temperature, and each element carries a role so that a test can take a kind of element out.

| device | elements | value |
|---|---|---|
| rppd unit | head resistor at each end | rc/c1 with rc = 35 µΩ·m/w (less 4.5 µΩ·m/w with postsim = 1), times 1 + TC1rc·ΔT, TC1rc = −950 ppm/K |
| | end capacitor at each end, to the body terminal | 90 aF/µm² on 0.5·(l + 0.86 µm)·w and 25 aF/µm on l + 0.86 µm + w, less the postsim terms |
| | body resistor between the two inner nodes | rsh·l/(w + 6 nm + xw), xw = 6 nm, times 1 + TC1·ΔT + TC2·ΔT², TC1 = 170 ppm/K, TC2 = 0.4 ppm/K² |
| cap_cmim unit | series resistor | 55 mΩ from the subcircuit |
| | capacitor | CJ·l·w + 2·CJSW·(l + w), CJ scaled by the corner, times 1 + TC1·ΔT + TC2·ΔT² about 27 C |
| wiring | every extracted R and C | as it stands |

ΔT is taken from the model card's TNOM, 27 C for both devices. The rppd card also sets depletion, velocity saturation, self-heating, noise and mismatch terms. The model leaves those out, and it refuses a card that sets any other term, such as a width or length offset it does not evaluate.

The phase comes from a nodal analysis at one frequency. DP is held at +0.5 V and DN at −0.5 V, OUTP, OUTN and VSS at AC ground, and the currents into OUTP and OUTN give (I(OUTP) − I(OUTN)) / (V(DP) − V(DN)), as the ac bench measures it. The zero-phase frequency is found on a 60-point logarithmic grid from 100 kHz to 3 MHz and then by bisection. One solve of the extracted core takes about 30 ms.

## Model against ngspice

`tests/test_bridge_model.py` holds the model to ngspice on the kit's own devices, with the DC bias of the bridge (1.65 V on the resistor, body at 0 V).

| case | corners and temperatures | limit | result |
|---|---|---|---|
| one 2 µm × 30.59 µm rppd unit, through conductance and end capacitance, postsim 0 and 1 | tt, ss, ff at −40, 27, 85 C | 0.01 % | all 36 within it |
| one 20.36 µm cap_cmim unit | tt, ss, ff at −40, 27, 85 C | 0.01 % | all 9 within it |
| one bridge half as the schematic draws it | tt, ss, ff | 0.01 degrees | 0.00020 degrees at each |
| the same half with the rppd end capacitance left out | tt | must miss by more than 0.1 degrees | misses by 0.224 degrees |
| ideal elements, R = 32 kΩ and C = 10 pF | | by hand | zero phase at 1/(2πRC) to 1 part in 10⁹, gain R·\|I/V\| of 1/3 |

The 0.2 mdeg that is left in every case is the depletion of the rppd body at 1.65 V, which the model leaves out. Rerun with the bridge at 0 V DC (a deck run by hand, not committed), ngspice gives −2.39729841 degrees at tt on the extracted core and the model −2.39729845.

The ac bench now prints the phase of ngspice at 500 kHz, the model's phase and model_error_deg, the size of their difference. The row holds at every corner with a large margin.

| corner | ngspice phase (deg) | model phase (deg) | model_error_deg |
|---|---|---|---|
| tt, 27 C | −2.397501 | −2.397298 | 0.000202 |
| ss, 85 C | −10.045106 | −10.044922 | 0.000184 |
| ff, −40 C | 5.950435 | 5.950655 | 0.000221 |

The model takes its corner from the header and its temperature from SIGNOFF_TEMP, and the bench fails when the header's `.temp` says otherwise.

## Temperature sweep

`benches/sweep.sp` runs AC at 500 kHz at −40 to 80 C in steps of 10 C and at 85 C, 14 points in one ngspice run. Before each point it resets and then sets `option temp`, because a reset returns the temperature to the netlist's `.temp` (27 C at tt, 85 C at ss). It prints phase_deg at every point and writes them to a table, which `benches/sweep_fit.py` reads. The fit code is `cavlet/temperature_fit.py`.

The first-order fit is a least-squares line of phase against temperature. The sensitivity is the size of its slope, and the residual is the largest distance of a point from the line, divided by the slope to put it in kelvin. For the corrected residual we subtract a fixed curvature c·(T − 27 C)² from every point and fit a line again. The curvature is that of the tt sweep, −1.5061 × 10⁻⁵ deg/K², stored in `benches/sweep_curvature.toml` with the run that made it, and it is applied unchanged at ss and ff. The span is the largest phase less the least.

| corner | sens_mdeg_per_k | residual_k | residual_corrected_k | span_deg |
|---|---|---|---|---|
| tt | 6.3236 | 5.9736 | 0.0275 | 0.78502 |
| ss | 6.3576 | 5.9490 | 0.0346 | 0.78927 |
| ff | 6.2975 | 6.0033 | 0.0325 | 0.78175 |

The sensitivity meets its stretch floor of 6.0 mdeg/K and the corrected residual its 0.1 K at every corner. The first-order residual stays at about 6 K against 0.5 K, as the plan expects for rppd, whose quadratic term is large against its linear one. On the schematic netlist at tt the sweep gives 6.1835 mdeg/K, a span of 0.76759 degrees and a first-order residual of 6.01 K (`signoff sim signoff/wien_bridge.toml sweep --corner tt --schematic`). One sweep takes 0.73 s in ngspice and 3.0 s through `signoff sim` at one corner.

![Phase against temperature at tt, ss and ff](sweep_phase.png)

The plot is written by `make plot`, which runs the sweep at every corner and then `scripts/plot_sweep.py`.

Our own row span in `signoff/wien_bridge.toml` holds span_deg to at least 0.6 degrees. A sweep stuck at one temperature gives 0, and the planted fault stuck_temperature, which drops the temperature setting from the deck, makes every point equal and fails that row (design review DR7). For a flat sweep the post script still prints the zero slope and span, and it leaves the residuals out because they have no value in kelvin.

## Hand checks

Sensitivity (design review DR9). By the kit's expressions one rppd unit as extracted (postsim = 1) is 3947.50 Ω at −40 C, 3983.48 Ω at 27 C and 4026.10 Ω at 85 C. Its effective TC1 over the range is (4026.10 − 3947.50) / (125 × 3983.48) = 157.9 ppm/K. Near f0 the phase moves by −(2/3)·TC1 rad/K, which is 6.03 mdeg/K. The capacitor's TC1 of 3.6 ppm/K moves the phase the same way and brings it to 6.17 mdeg/K, against 6.18 from the schematic sweep and 6.32 from the extracted one. The extracted core is more sensitive because its parasitics change how the phase depends on R. In the model, scaling every rppd element by 1 + 10⁻⁴ gives dφ/d(ln R) = −0.680 rad and scaling every capacitor gives dφ/d(ln C) = −0.651 rad, in place of 2/3 for both. With those factors the hand value is 6.29 mdeg/K. The secant of the model from −40 to 85 C is 6.28 mdeg/K, and the least-squares slope sits 0.6 % higher because of the curvature.

Model error at tt and 27 C. We lumped the extracted core into one half by hand. R is 8 × 3983.48 Ω plus the 282 Ω of wiring found above, and C is 16 × 625.08 fF. The end capacitance of a unit is 3.21 fF with postsim = 1, and we put half of each resistor's 16 end capacitors at each of its ends. Then we added the wiring capacitance of "Bridge core", which is 271 fF at the mid node, 294 fF at XP and 44.1 fF across C_s. The two-node circuit then gives −2.19 degrees, against −2.3973 from the model and −2.3975 from ngspice. The 9 % between them comes from lumping what is spread along the resistors and the capacitor plates. A factor of 2 in any element, or a swapped sign, would be far outside it.
