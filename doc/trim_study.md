# Monte Carlo temperature study and trim

What a user of the sensor tile buys is the temperature error after trim. This note measures it on the extracted bridge core under the kit's process and mismatch statistics, shows where it comes from, and derives the trim words that the ROM holds. The bench is `trim` in signoff/wien_bridge.toml, the study code is `cavlet/trim.py`, and the words are described in "Trim ROM", section ROM datasheet.

All figures here come from `signoff sim signoff/wien_bridge.toml trim --corner tt` (signoff 1.6c, 20 Dec 2026) and from `make trim-breakdown`, which reruns the same bench once for each draw below. Both were run on a480799, the commit that adds the bench, and the CI run of d6e7521 gave the same trim.error_k. A figure that is an estimate and not a run says so.

## The bench

The bench runs wien_core as extracted with "rc" at tt only, since the samples draw the process spread that the corners stand for. It runs 40 samples with the fixed seeds 1 to 40, each as one ngspice process with one thread in a folder of its own, and a pool of workers runs them side by side. A 41st run with signoff's header unchanged gives the nominal die.

Each sample runs the sweep deck with its loop set to the sweep bench's 14 temperatures plus 27 C, at 500 kHz, with the deck's reset before each point. The sensor phase of a point is its bridge phase with the drive lag at tt added as a delay, so the lag lowers it. `sensor_phase_deg` forms this sum, and the summed-phase row uses the same code. The lag comes from benches/drive_lag.toml, which `benches/drive_fit.py --store` wrote from the run of `signoff sim signoff/wien_bridge.toml drive --corner tt` on 20 Dec 2026, and it is taken straight between its three temperatures.

| temperature | drive lag |
|---|---|
| −40 C | 110.53 mdeg |
| 27 C | 120.60 mdeg |
| 85 C | 130.66 mdeg |

Each sample is fitted with the fixed curvature of benches/sweep_curvature.toml taken out (DR15). Its slope is the slope of that fit and its offset is the fit's value at 27 C. Over the 40 samples we take the mean slope and offset, their sigmas (with n − 1), their correlation r, and the regression gradient g = r·σ_slope/σ_offset.

The one-point trim then treats each sample as a die on the tester.

1. The die is measured once, at 27 C.
2. Its slope is predicted as the mean slope plus g times its phase at 27 C less the mean offset.
3. Its temperature is read back at every grid point from the parabola through its phase at 27 C with the predicted slope and the fixed curvature.

The bench prints the mean error and the three-sigma spread at every grid point. trim.error_k is the largest three sigma over the grid, trim.error_fixed_slope_k is the same with g set to zero, and trim.error_rom_words_k trims the same samples with the words decoded from the ROM's contents file. It also prints each sample's drawn sheet, slope, offset and error at the worst point.

## Statistics drawn

ngspice keeps the first `.option seed` and the first definition of each subcircuit (DR14). The bench therefore writes each sample's header from signoff's, with its seed on the first line and signoff's seed line removed. The typical resistor and capacitor sections are replaced by the kit's mismatch sections res_typ_mismatch and cap_typ_mismatch, followed by the parameter part of res_typ_stat and cap_typ_stat. We leave out the second copy of the device models that the statistical sections include, since with it the cap_cmim mismatch is not drawn. Every sample prints its drawn sheet before and after its sweep, and the bench fails when the two differ, when two samples drew the same sheet or when a sample drew the nominal one.

| parameter | kit section | sigma | used in the extracted core by |
|---|---|---|---|
| rsh_rppd | res_typ_stat | 3.3 % | every rppd body |
| cap_carea | cap_typ_stat | 3.3 % | the area term of every cap_cmim |
| res_area | res_typ_stat | 3.3 % | nothing, since no kit model reads it |
| res_rpara | res_typ_stat | 6.7 % | only the kit's Rparasitic, which the extraction does not use |
| cap_cpara | cap_typ_stat | 6.7 % | only the kit's cparasitic, which the extraction does not use |
| rppd mismatch | res_typ_mismatch | sheet, width and length of each unit | every rppd unit |
| cap_cmim mismatch | cap_typ_mismatch | 1 % over the square root of the area in µm² | every cap_cmim unit |

The kit varies nothing else that the core uses. In particular these stay fixed in every sample.

- rppd's TC1 of 170 ppm/K and TC2 of 0.4 ppm/K² are not statistical.
- The contact head resistance is a fixed 35 µΩ·m over the width, so it does not follow the drawn sheet, and its TC1 of −950 ppm/K is fixed too.
- The extracted wire resistors are plain resistors with no TC and no statistics. The kit gives its own Rparasitic a TC1 of 3530 ppm/K, which our wires do not carry.
- The extracted wiring capacitors and the perimeter term of cap_cmim are not scaled.

## Results

| figure | value |
|---|---|
| mean slope | −6.5783 mdeg/K |
| sigma of the slope | 0.013491 mdeg/K |
| mean offset | −2.5946 deg |
| sigma of the offset | 1.3668 deg |
| correlation r | 0.4515 |
| gradient g | 4.4567 ppm/K |
| trim.error_k, with the gradient | 0.494 K at −40 C |
| trim.error_fixed_slope_k | 0.560 K at −40 C |
| trim.error_rom_words_k | 0.495 K at −40 C |
| drawn sheets | 243.13 to 274.25 Ω |

The stretch row trim_error of 0.1 K is missed, as the plan expected, and signoff/pending keeps its row with this figure.

| temperature | mean error | three sigma |
|---|---|---|
| −40 C | 0.190 K | 0.494 K |
| −20 C | 0.076 K | 0.314 K |
| 0 C | 0.025 K | 0.166 K |
| 27 C | 0 | 0 |
| 50 C | 0.054 K | 0.118 K |
| 70 C | 0.073 K | 0.208 K |
| 85 C | 0.063 K | 0.269 K |

The mean error is the same in every die, and three sigma about the mean does not see it. It comes from the drive lag. The stored curvature is the bridge's, and the lag's drift is steeper above 27 C (0.173 mdeg/K) than below it (0.150 mdeg/K), which adds curvature of its own. The nominal bridge phase alone, trimmed and read back, stays within 0.035 K at every point, but the nominal sensor phase is 0.19 K off at −40 C. This fails the 0.05 K of DR15, and the case stands in signoff/pending as miss:trim_lag_curvature. A curvature stored from the sensor phase would take it out, and the words would not change.

The plan expected about 0.36 K. That is what the spread of the slope gives when it is turned into kelvin with the mean slope. The residual slope after the gradient has σ = σ_slope·√(1 − r²) = 12.04 µdeg/K, and 3 × 67 K × 12.04 µdeg/K / 6.578 mdeg/K = 0.368 K at −40 C. The read-back goes through the curvature, though, and at −40 C the phase moves by only s + 2c·(−67 K) = −4.56 mdeg/K. The same error of phase is then 1.44 times more kelvin, and the bench's 0.494 K follows.

## Breakdown

`make trim-breakdown` runs the bench again with one statistic drawn at a time and the same 40 seeds. The first error column trims each draw with its own population's gradient, and the second with the words that the ROM holds, which is each statistic's share of trim.error_k.

| draw | σ slope | σ offset | r | error, own gradient | error, ROM words |
|---|---|---|---|---|---|
| all | 13.49 µdeg/K | 1.367 deg | 0.452 | 0.494 K | 0.495 K |
| process only | 13.33 µdeg/K | 1.369 deg | 0.450 | 0.490 K | 0.490 K |
| rsh_rppd | 13.52 µdeg/K | 1.224 deg | 1.000 | 0.026 K | 0.328 K |
| cap_carea | 3.75 µdeg/K | 1.174 deg | −0.998 | 0.024 K | 0.373 K |
| mismatch only | 0.80 µdeg/K | 0.0135 deg | 0.319 | 0.028 K | 0.029 K |
| rppd mismatch | 0.81 µdeg/K | 0.0171 deg | 0.649 | 0.023 K | 0.029 K |
| cap_cmim mismatch | 0.11 µdeg/K | 0.0021 deg | 0.164 | 0.004 K | 0.004 K |

res_area, res_rpara and cap_cpara drawn alone move nothing. The bench refuses those draws, because every sample has the nominal phase at 27 C.

The two process draws explain the whole figure, and their shares add in quadrature (0.328 K and 0.373 K give 0.497 K). Each one alone is trimmed almost perfectly, since its slope follows its offset with r = ±1. Their gradients have opposite signs, though. A larger sheet raises the offset and steepens the slope (11.0 ppm/K), while a larger capacitor raises the offset and flattens it (−3.2 ppm/K). One stored gradient lies between the two and serves neither.

The sheet's slope moves because part of each resistor does not follow the sheet. When the sheet rises, the body's share of the resistor grows, and with it the share of the body's TC. A hand run of an operating-point deck on the extracted core (not committed) gave 32127 Ω for R_p with its wiring and 31857 Ω with every wire resistor set to 1 µΩ, so 270 Ω of wire, and 282 Ω for R_s. The 16 contact heads add 16 × 15.25 Ω = 244 Ω at postsim = 1. Against the body's 170 ppm/K, the heads' share of 0.76 % at −950 ppm/K weighs 8.5 ppm/K and the wire's 0.86 % at 0 ppm/K weighs 1.5 ppm/K. If the sheet followed the capacitor's gradient, one gradient would serve both, so the part to remove is the 14.2 ppm/K between the two gradients.

## What 0.1 K would take

These are estimates from the runs above, not runs.

The mismatch leaves 0.029 K, so the process part must fall from 0.494 K to about 0.096 K, a factor of 5.1. The process error scales with the difference between the two gradients, and that difference scales with the weight of the resistance that does not follow the sheet, that is its share of the resistor times its TC less the body's. That weight must fall from about 10 ppm/K to about 2 ppm/K.

| part that does not follow the sheet | weight now | for 0.1 K |
|---|---|---|
| contact heads | 16 heads, 0.76 % at −950 ppm/K, 8.5 ppm/K | about 2 heads a resistor (1.1 ppm/K), that is units about 8 times longer, near 245 µm |
| wiring as extracted, with no TC | 270 to 282 Ω, 0.86 %, 1.5 ppm/K | under about 100 Ω a resistor (0.5 ppm/K) |

The wiring matters most for silicon. With the TC of 3530 ppm/K that the kit gives its own Rparasitic, a wire's weight is its share times −3360 ppm/K, which has the opposite sign to the heads'. Our 270 Ω would then weigh −29 ppm/K, three times the heads' weight, and it would steepen the slope itself by about 19 %. The two could also be set against each other. By the same estimate, our 16 heads would be balanced by 60 to 100 Ω of such wire, and 2 heads by under about 30 Ω. The extraction does not model the wires' TC, so the bench cannot see any of this.

A one-point trim cannot correct a spread of TC, which the kit does not draw. One ppm/K more TC1 in every rppd body steepens the bridge slope by 0.976 × 1 / 158.7 = 0.61 %, or 39.5 µdeg/K. At −40 C that reads 67 K × 39.5 µdeg/K / 4.56 mdeg/K = 0.58 K wrong. A sigma of TC1 of 0.057 ppm/K, 0.034 % of its value, would therefore add another 0.1 K at three sigma on its own. That is an estimate, and real poly resistors are likely to spread more.

## Hand checks

The three corner sweeps on record, from `signoff sim signoff/wien_bridge.toml sweep` (signoff 1.6c, 20 Dec 2026), each plus the tt drive lag and fitted as the study fits a sample, give these.

| corner | slope | offset |
|---|---|---|
| ss | −6.6135 mdeg/K | −9.7413 deg |
| tt | −6.5795 mdeg/K | −2.5185 deg |
| ff | −6.5534 mdeg/K | 5.4690 deg |

The regression of slope against offset over the three gives 3.94 ppm/K, against g = 4.46 ppm/K from the Monte Carlo population. Both have the same sign and agree within 13 %. The corners move the sheet and the capacitor together (wcs raises both by 10 %), so their gradient is the two draws' gradients weighted by their offsets, (11.0 × 1.224 − 3.2 × 1.174) / (1.224 + 1.174) = 4.1 ppm/K. The Monte Carlo draws them apart, which weights by the squares of the offsets and gives 4.2 ppm/K before mismatch.

One sample by hand. Seed 9 printed a slope of −6.561427 mdeg/K, an offset of −3.537221 deg, a phase at 27 C of −3.536904 deg and an error at −40 C of 0.479 K.

1. Its predicted slope is −6.578269 + 4.4567e-3 × (−3.536904 + 2.594560) = −6.582469 mdeg/K.
2. It differs from the fitted slope by 21.04 µdeg/K, and at −40 C the trimmed parabola falls at −6.582469 + 2 × 0.01506 × 67 = −4.5643 mdeg/K.
3. The slope error alone reads 67 K × 21.04 µdeg/K / 4.5643 mdeg/K = 0.309 K wrong.
4. Adding the 0.190 K that every die carries at −40 C gives 0.499 K, against 0.479 K from the bench.

The 4 % between the two is the sample's own fit residual, which the hand sum takes as the population's mean.

## Trim words

`benches/trim.py --store` wrote benches/trim_coefficients.toml and the nominal sweep benches/trim_nominal.toml from the run above, and `scripts/write_trim_words.py` wrote cavlet/rom/contents.txt from them. The words are not provisional, since the drive lag table exists.

| word | coefficient | value | LSBs | hex |
|---|---|---|---|---|
| 0 | mean slope | −6.578269 mdeg/K | −6578 | E64E |
| 1 | mean offset | −2.594560 deg | −2595 | F5DD |
| 2 | gradient | 4.4567 ppm/K | 446 | 01BE |
| 3 | check word | | | A7E0 |

Quantisation alone moves the read-back temperature by at most 0.0042 K over −40 to 85 C for dies within three sigma of the mean offset, as the generator printed. Trimmed with these words, the samples give 0.495 K against 0.494 K with the exact coefficients.

## Run time

The 41 runs take about 54 s of processor time together. In the CI run of d6e7521 on eight cores the bench took 17.5 s beside the other benches of `signoff run`. On two cores alone, `taskset -c 0,1 signoff sim signoff/wien_bridge.toml trim --corner tt` took 34 s, and in the run of .ci/run under `taskset -c 0,1` on 88dfe74 the bench took 43 s.

## Not covered

- The drivers are not drawn in the Monte Carlo. The lag's spread over process and supply, which a one-point trim also cannot remove, is carried apart in the accuracy budget (DR24).
- The wires' TC and any spread of TC are not in the kit's statistics, so the figures above are a floor for silicon, not a forecast.
