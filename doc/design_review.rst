Design review
=============

This table follows the findings of "Design review of the architecture" into
the repository. Each row gives the case that broke the plan, the fix that the
plan "cavlet architecture" now carries, the test or run that will cover it,
and where that test stands here. The figures in the failing cases are the
review's own. Where a status gives figures, they were measured here on our
layout, which has more parasitic capacitance than the review assumed.

Today the repository builds the rppd_array cell (the rppd common-centroid
array with its guard ring) with its rmatch mismatch bench, the cmim_array cell
(the cap_cmim common-centroid array with its dummy ring), the wien_core cell
that wires the two arrays as the bridge, the ac bench that measures f0 on
wien_core and prints its phase against the bridge model, the bridge model
itself, the sweep bench with its fit, the driver_pair cell (the two
four-stage inverter chains) with its zout output impedance bench, the whole
block wien_bridge with its supply ring and its power, delay and drive
benches, the va bench that holds the bridge phase less the drive lag
against one long transient of the block, the guard-ring check run by ``make
check-rings``, the array check run by ``make check-arrays``, the planted
faults no_guard_ring, no_dummies, cap_half, driver_narrow,
stuck_temperature and stuck_drive_temperature, the wien_bridge signoff
configuration, the primitive test cases with their unit benches and the
primitives signoff configuration, and the Monte Carlo trim bench with the
trim words in the ROM's contents file, and the trim ROM trim_rom with its
read and leak benches, its signoff configuration and the planted faults
flipped_via_lvs, flipped_via_read, address_latch_open and no_keeper, and
the Verilog-A model of the block with its va and va_ac benches and the planted
fault va_no_lag, the LEF abstract, the CACE datasheet and the rendered
datasheet of both blocks, and the mirror check of the block run by ``make
check-mirror`` with the planted fault vdd_strap_right_open. The floorplan of the whole block
is in the design notes "Floorplan of the sensor bridge", the block itself in
"Sensor bridge block", the model and sweep in "Bridge model and temperature
sweep", and the trim study in "Monte Carlo temperature study and trim".

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 7 24 22 22 20

   * - Id
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run
     - Status
   * - DR1
     - high
     - A bridge model made only of sheet resistance times squares, plate
       capacitance and Magic's lumped capacitors ignores what the kit's rppd
       model adds. That is its capacitance to the body, the contact heads,
       the width offset and the body TC at the run temperature. The model
       phase then misses ngspice by 0.33 degrees at tt and 0.73 at ss,
       against a limit of 0.05.
     - The symbolic model evaluates each rppd unit with the kit's
       expressions at the run temperature and puts half of the model
       capacitance at each end. cap_cmim scales only its area term with the
       corner.
     - The model against ngspice on one rppd unit and one cap_cmim unit at
       tt, ss and ff and at −40, 27 and 85 C within 0.01 %, one bridge half
       within 0.01 degrees, and a case without the end capacitance that must
       fail near 0.22 degrees. Then ac.model_error_deg at every corner.
     - Covered. ``tests/test_bridge_model.py`` holds the model within 0.01 %
       of ngspice on one rppd unit (postsim 0 and 1) and one cap_cmim unit at
       tt, ss and ff and at −40, 27 and 85 C, and within 0.0002 degrees on a
       bridge half at tt, ss and ff. Without the end capacitance the half
       misses by 0.224 degrees, past the 0.1 degrees that the test asks. On
       the extracted wien_core, model_error_deg is 0.000202 at tt, 0.000184
       at ss and 0.000221 at ff against 0.05 (signoff run of 19 December
       2026).
   * - DR2
     - high
     - The drivers delay the drive by about 570 ps at tt, a lag of
       107 mdeg at 500 kHz that moves with temperature and supply. Sweep,
       trim and Verilog-A were all taken from wien_core with an ideal drive,
       so a one-point trim was 1.6 K out at 85 C and the Verilog-A model sat
       about 100 mdeg from the transistor-level block.
     - The drive bench measures the lag on wien_bridge, and its drift is the
       stretch row on drive.drift_mdeg. Trim coefficients and the Verilog-A
       model use the bridge phase plus the drive lag. The va row compares
       with the transistor-level block.
     - The drive bench at tt, ss and ff, va on wien_bridge at −40, 27 and
       85 C, and the summed phase against one long transient of wien_bridge
       at 27 C with at least six settled periods.
     - Covered. The drive bench measures the lag of DP − DN behind
       CKP − CKN on the extracted wien_bridge at −40, 27 and 85 C. At tt it
       is 110.5, 120.6 and 130.7 mdeg, at ss 129.5 to 152.9 and at ff 97.6 to
       114.8 (``signoff sim signoff/wien_bridge.toml drive``, 19 December
       2026). The summed row holds the bridge phase of the sweep deck less
       the lag of the drive deck against a transient of six settled periods
       at −40, 27 and 85 C, now in the va bench. At tt they agree within
       1.63 mdeg against ±5 mdeg (``signoff sim signoff/wien_bridge.toml va
       --corner tt``, 20 December 2026). The sum is formed by
       ``sensor_phase_deg`` in ``cavlet/sensor_phase.py``, which the trim
       study uses. The Verilog-A model takes the lag table of the drive
       bench, and the va bench holds it within 2.2 mdeg of the transient of
       the block at −40, 27 and 85 C against the 20 mdeg of va_phase.
   * - DR3
     - high
     - Magic extracts every driver finger as its own device, and 202 finger
       devices ran 17 times slower than four multi-finger ones. With 43 delay
       and 3 power transients, a primitives run missing from the budget,
       wien_bridge signed off twice by ``make`` and ``make test``, and a full
       CACE grid, CI on two cores would run past 60 minutes.
     - Wide fingers, transients started from a settled state and sized in
       periods, a build-only target, one sign-off per configuration, the
       full CACE grid run outside CI with committed results, a one-point CACE
       run inside CI, and check times printed from report.json.
     - .ci/run timed under ``taskset -c 0,1`` at every landing, where it
       must stay under 50 minutes.
     - Partly in place. ``make build`` builds without signing off, ``make
       test`` signs each configuration off once, and .ci/run prints each
       check's time from report.json. The drivers use fingers of 25 µm
       (nmos) and 37.5 µm (pmos), so driver_pair extracts to 68 devices with
       parasitics "rc". One 2 µs transient of that netlist with 45 kΩ on each
       output (``benches/load_transient.sp``, tt, one ngspice thread) took
       3.0 s with a 1 ns step and 22.4 s with the step held to 0.1 ns. With
       rppd_array, cmim_array, wien_core and driver_pair built, .ci/run on a
       clean clone of 55325cb with an empty HOME took 82 s on 8 cores and
       111 s under ``taskset -c 0,1`` on 19 December 2026, of which the
       wien_bridge run's checks took 39 s and 91 s. The whole block
       wien_bridge extracts to 204 devices (68 MOS fingers, 36 rppd units,
       100 cap_cmim units), 1306 resistors and 765 capacitors, and one
       settled power run of three periods takes 32.5 s at tt on one ngspice
       thread. With the block and its power bench in place, .ci/run on a
       clean clone of d02783a with an empty HOME took 244 s under
       ``taskset -c 0,1`` on 19 December 2026, of which the wien_bridge
       run's checks took 183 s (spec 81 s, faults 56 s). With the delay,
       drive and summed benches and the stuck_drive_temperature fault in
       place, .ci/run on a clean clone of 32320a9 with an empty HOME took
       1463 s under ``taskset -c 0,1`` on 19 December 2026, of which the
       wien_bridge run's checks took 1414 s (spec 658 s, faults 718 s). The
       43 delay transients took 5.9 to 8.9 s each and 283 s together, with
       reltol = 1e-5, trtol = 1 and a 10 ns maximum step. The summed bench
       took 183 to 194 s for each of its three temperatures, and the drive
       bench 65 s for each corner. On eight cores the run of c1780e3 took
       814 s. Since then the summed bench runs the drive deck at its own
       temperature only, which took about 40 s off each of its runs. After
       that change .ci/run on a clean clone of e013527 with an empty HOME
       took 1204 s under ``taskset -c 0,1`` on 20 December 2026, of which
       the wien_bridge run's checks took 1155 s (spec 623 s, faults 477 s).
       With the primitive cases and their configuration in place, .ci/run on
       a clean clone of 324cd22 with an empty HOME took 2209 s under
       ``taskset -c 0,1`` on 20 December 2026. The primitives run's checks
       took 58 s (DRC 24 s, spec 16 s) and the wien_bridge run's checks
       2086 s (spec 1190 s, faults 808 s). The wien_bridge layout, netlists
       and benches are the same as at e013527, so the rise from 1155 s does
       not come from the design. Short pytest runs shared the machine during
       this run, and the plan records 2040 s for the same checks on a shared
       machine. With the trim bench in place, .ci/run on a clean clone of
       d6e7521 with an empty HOME took 1489 s on eight cores on 20 December
       2026, of which the wien_bridge run's checks took 1322 s (spec 457 s,
       faults 828 s), and the trim bench alone took 34 s on two cores.
       Under ``taskset -c 0,1`` the same .ci/run on a clean clone of 88dfe74,
       which differs from d6e7521 only in the notes, took 2469 s, of which
       the wien_bridge run's checks took 2328 s (spec 1257 s, faults 980 s)
       and the trim bench 43 s. With the trim ROM and its read and leak
       benches in place, .ci/run on a clean clone of e926772 with an empty
       HOME took 2524 s under ``taskset -c 0,1`` on 20 December 2026, of
       which the primitives run's checks took 55 s, the trim_rom run's
       358 s (DRC 55 s, spec 215 s, faults 85 s) and the wien_bridge run's
       2084 s (spec 1140 s, faults 852 s). With the Verilog-A model and
       its va bench in place of the summed bench, and the faults that
       change a layout built with ``make layouts``, .ci/run on a clean clone
       of 71c3a07 took 1988 s on two cores (DR21). The CACE runs of the
       budget do not exist yet, so the row stays open until the timing
       covers them.
   * - DR4
     - medium
     - The area row judges the bounding box. A TopMetal1 track between MIM
       units needs 2.84 µm under MIM.e and TM1.a, which makes the pitch
       23.2 µm and the capacitor array 232 µm square. With the drivers in a
       strip of their own the block came to 0.090 mm², and with two tracks
       per channel to 0.111 mm², against a limit of 0.1 mm².
     - Top plates wired on TopMetal2 over the units, the drivers placed
       beside the resistor array, a floorplan budget of about 0.083 mm², and
       narrower dummies allowed where every active unit keeps the same
       neighbours.
     - A dimensioned floorplan in the design notes before drawing, then the
       area row on the first whole block.
     - Covered. The dimensioned floorplan in "Floorplan of the sensor
       bridge" estimated 238.16 µm × 345.06 µm, or 82180 µm². The drawn
       wien_bridge is 240.16 µm × 356.21 µm, or 85547 µm², and the area row
       passes against 100000 µm² (signoff run of 19 December 2026). The
       supply ring takes 1 µm more on each side than its budget, and the
       driver pair's supply straps, which the estimate left out, add
       9.15 µm under the resistor array.
   * - DR5
     - medium
     - The row reads ac.model_error_deg, but the plan kept ac as a plain deck
       and put the model error in a command bench of its own. A figure
       carries the name of the bench that prints it, so the row would never
       find its figure.
     - ac is one command bench. It writes its AC deck around
       $SIGNOFF_NETLIST, runs it and prints both f0_khz and model_error_deg.
     - ``signoff sim`` of bench ac at ss prints both figures.
     - Covered. ac is one command bench that writes its AC deck around
       $SIGNOFF_NETLIST and prints f0_khz, phase_deg, model_phase_deg and
       model_error_deg. ``signoff sim signoff/wien_bridge.toml ac`` at ss
       gave f0 387.06 kHz at 85 C and model_error_deg 0.000184.
   * - DR6
     - high, later release
     - In an rhigh bridge the sheet spreads by ±25 % over the corners and
       TC1 is −2300 ppm/K, so R·C spans 2.7 to 1. f0 falls to 311 kHz at wcs
       and −40 C and rises to 842 kHz at bcs and 85 C, outside the window of
       350 to 700 kHz.
     - The rhigh variant gets its own limits file, reviewed before it is
       drawn. The f0 row of the rppd bridge runs at −40, 27 and 85 C at every
       corner.
     - A hand calculation from the corner parameters and AC runs at
       (wcs, −40 C) and (bcs, 85 C) when the variant is planned.
     - Partly covered for the rppd bridge. The f0 row runs at −40, 27 and
       85 C at every corner and gives 387.1 to 581.5 kHz on wien_core
       extracted with wire resistance. The rhigh variant is later work, and the hand calculation
       and AC runs for it wait until it is planned.
   * - DR7
     - medium
     - In ngspice 45 a ``reset`` puts the temperature back to 27 C. A
       temperature loop that resets can then run every point at 27 C, and
       sweep and va agree with each other and pass.
     - The deck sets the temperature again after every reset and prints the
       phase at every point, and a project row holds the span of the sweep
       (about 0.77 degrees from −40 to 85 C at tt).
     - A planted patch that pins the sweep deck to one temperature must fail
       the span row.
     - Covered. The sweep deck resets and then sets the temperature at each
       of its 14 points, and prints the phase at each. In ngspice 45 a reset
       returns to the netlist's ``.temp``, which is 27 C only at tt. The own
       row span asks for at least 0.6 degrees and got 0.782 to 0.789. The
       planted fault stuck_temperature drops the temperature setting, every
       point then gives the same phase, and the span row caught it with
       0 degrees (signoff run of 19 December 2026).
   * - DR8
     - medium
     - With half the capacitor array (the cap_half fault) f0 moves to
       997 kHz at tt, 817 at ss and 1240 at ff. A zero-phase search that
       stops at 1 MHz finds no point at ff, the failed measure voids the run,
       and a crash does not count as catching the fault.
     - The zero-phase search runs from 100 kHz to 3 MHz.
     - The cap_half fault gives a numeric f0 above 700 kHz at tt, ss and ff.
     - Covered. The ac bench searches from 100 kHz to 3 MHz. The cap_half
       fault gave 928.2 kHz at tt and 27 C, 764.5 kHz at ss and 85 C and
       1146.0 kHz at ff and −40 C, all numbers and all above 700 kHz, and
       spec:f0 caught it (signoff run of 19 December 2026). With the core
       extracted with wire resistance the fault gives 922.7, 760.5 and
       1138.5 kHz, and it is still caught.
   * - DR9
     - low
     - Each resistor of 8 units has 16 contact heads at −950 ppm/K, which
       pull the effective TC1 down to about 158 ppm/K. The slope is then
       6.2 mdeg/K and not 6.5, only 3 % above the stretch floor of 6.0, and
       4 mdeg of phase error is 0.65 K.
     - The plan quotes 6.2 mdeg/K and 0.65 K. Fewer and longer units would
       give up to 6.45 mdeg/K.
     - The sweep bench at tt against a hand value from one unit's resistance
       at −40 and 85 C.
     - Covered. From one unit's resistance at −40 and 85 C by the kit's
       expressions, TC1 is 157.9 ppm/K, and −(2/3)·TC1 with the capacitor's
       3.6 ppm/K is 6.17 mdeg/K. The sweep gives 6.18 mdeg/K on the schematic
       and 6.32 on the extracted core, whose parasitics raise dφ/d(ln R)
       from 2/3 to 0.680 rad. Every corner meets the floor of 6.0
       (6.30 to 6.36 mdeg/K).

Second review
-------------

These three cases were filed against the trim ROM of the plan. They were
found by reading, and nothing was simulated. Each one holds for the plan as
written, which has no address timing and no keeper and stores a correlation.
Each fix is a rule now written into "Trim ROM", section "Rules the design
must keep". The ROM is drawn with its address latches and keepers, and its
read and leak benches cover R2.1 and R2.2.

.. list-table::
   :header-rows: 1
   :widths: 6 28 24 22 20

   * - Id
     - Failing case
     - Fix in the plan
     - Test or run
     - Status
   * - R2.1
     - The address moves just after the rising clock edge. Word line 0
       rises while the address still reads word 0, and its via cell pulls
       the shared bit line low. The address then settles on word 2, which
       stores a 1 on that bit line, but with precharge off nothing restores
       the line and the latch takes a 0. A bench that only changes the
       address while the clock is low never sees this.
     - Rule "Address held through the read". A[3:0] pass through latches
       that are transparent only while the clock is low, and the ROM
       datasheet states their setup and hold times to the rising edge.
     - The pattern bench changes the address just after each rising edge
       and must still read all 16 words without a wrong bit.
     - Covered. The address latches of trim_rom are transparent while the
       clock is low. The read bench moves every address bit 2 ns after a
       rising edge, the stated hold time, and reads all 16 words without a
       wrong bit at every corner. The fault address_latch_open, whose
       latches pass the address while the clock is high, reads 28 wrong
       bits at tt (``signoff run signoff/trim_rom.toml``, 20 December
       2026).
   * - R2.2
     - The read clock stops high. Precharge is off, so a selected cell
       without a via leaves its bit line floating, and the leakage of the
       unselected via cells pulls it down within milliseconds. The sense
       inverter then sits at mid-rail and draws microamps against the 10 nA
       standby row, and the transparent output latch can flip. A leak bench
       that stops the clock low never sees this.
     - Rule "Keeper at the sense inverter". A weak PMOS keeper sits at the
       input of each sense inverter, gated by that inverter's output.
     - The leak bench prints leak.idd_na with the clock stopped low and with
       it stopped high, each after the bit lines settle.
     - Covered. At sf one bitcell is 18.7 times stronger than a keeper at
       the trip point ("Trim ROM", section "Keeper against one bitcell").
       The leak bench prints leak.idd_na of 0.0001 to 1.61 nA with the
       clock stopped low and 0.0006 to 1.76 nA with it stopped high, over
       the corners, and no output loses its 1 (row hold_high at ff, DR18).
       Without the keepers the fault no_keeper loses all four outputs.
   * - R2.3
     - A stored correlation of slope and offset cannot turn a die's one-point
       offset into its slope. That takes the regression gradient
       r·σ_slope/σ_offset. Take two characterisations with r = 0.8 and
       σ_offset = 1 degree, one with σ_slope = 0.05 mdeg/K and one with
       0.20 mdeg/K. A die 1 degree off needs 0.04 mdeg/K of slope correction
       in the first and 0.16 mdeg/K in the second, yet both give the same
       ROM contents.
     - Rule "Regression gradient in place of the correlation". The ROM
       stores the gradient of slope against offset, and the ROM datasheet
       gives its unit, scale, sign format and 4-bit word order.
     - A test decodes the contents file by the datasheet's format.
     - Covered. The ROM's contents file holds the gradient in word 2, and
       "Trim ROM", section "ROM datasheet", gives its unit, scale, sign
       format and addresses. ``tests/test_trim_words.py`` decodes the
       committed file back to the study's coefficients within one LSB. The
       decode fails on the committed file with two nibbles of the gradient
       swapped, with its sign bit flipped or with a line garbled, on a
       written file with each of its 64 bits flipped in turn, and on a
       missing file (case gradient_decode). The drawn ROM takes its vias
       from the same file.

Review of the model, whole-block, delay and primitives work
-----------------------------------------------------------

These findings come from "Design review of the architecture", section
"Review of the model, whole-block, delay and primitives work", which read the
next four pieces of work before they were filed.

.. list-table::
   :header-rows: 1
   :widths: 5 7 24 22 22 20

   * - Id
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run
     - Status
   * - DR10
     - high
     - The model as first planned widened rppd by 6 nm and gave cap_cmim no
       TC. The kit widens rppd twice, 6 nm in the subcircuit and xw = 6 nm in
       the card, so a 2 µm × 30.6 µm unit simulates 0.30 % below the model,
       and cap_cmim has TC1 = 3.6 ppm/K and TC2 = 2 ppb/K². One half at tt
       then missed by 0.113 degrees against the 0.05 degree row.
     - The model reads every constant from the run's model files: the body
       on w + 12 nm, the heads, the end capacitance, the postsim terms and
       cap_cmim with its TC.
     - The unit tests within 0.01 % at tt, ss and ff and at −40, 27 and
       85 C, and model_error at every corner.
     - Covered. The model parses the header's model files and corner
       sections and evaluates the kit's own expressions with sympy. The unit
       tests and model_error are as under DR1.
   * - DR11
     - high
     - The summed phase mixed two extractions, the sweep on wien_core with
       "c" and the drive lag on wien_bridge with "rc". In an rc netlist
       signoff sets postsim = 1 on each rppd, which moves one half at tt from
       −0.3268 to −0.2556 degrees, so a 5 mdeg check would rest on strap
       resistance that nothing sets.
     - wien_core is extracted with "rc" like the block. If Magic's rc fails
       on the core, a 'tool:' row says so and the summed-phase row stays
       unmet.
     - The summed-phase row within 5 mdeg on the rc netlists.
     - Partly covered. wien_core is extracted with "rc", and Magic's
       resistance extraction ran on it: f0 at tt and 27 C went from
       473.5 kHz to 470.4 kHz. The summed-phase row waits for the whole block
       and its drive bench.
   * - DR12
     - medium
     - The drive lag drifts by about 0.17 mdeg/K. A drive deck whose
       temperature loop stuck at 27 C would print a drift of 0, and trim and
       Verilog-A would then carry 1.8 K at −40 C.
     - The summed-phase row runs at −40, 27 and 85 C with at = {temp = [...]},
       so signoff sets each temperature, and one code forms the sum for the
       trim and the Verilog-A model.
     - A planted patch that pins the drive deck to 27 C must fail the
       summed-phase row.
     - Covered. The drive deck resets and then sets each of its three
       temperatures. The summed row ran at −40, 27 and 85 C through ``at``
       until the va bench took it over, which loops over the three itself,
       and the row transient_span (DR21) now guards that loop. The sum takes
       its lag from the drive deck itself. The planted fault
       stuck_drive_temperature pins the deck's loop to 27 C, and the row
       must fail at −40 and 85 C, where the sum then takes a lag about
       10 mdeg off.
   * - DR13
     - low
     - The kit narrows rhigh twice, by 40 nm in the subcircuit and by
       xw = −40 nm in the card, and the PCell once. A 0.5 µm × 10 µm rhigh
       then simulates at 32701 Ω against a PCell value of 29885 Ω, 9.42 %
       off against the 10 % row.
     - The narrow case stays in the list, and the hand check and expected
       value use w − 80 nm.
     - The unit_rhigh bench on the narrow straight and bent cases.
     - Covered. The case list keeps rhigh 0.5 µm × 10 µm straight and bent
       once, and the hand check in "Primitives and their test cases" uses
       w − 80 nm. ``signoff run signoff/primitives.toml`` on 20 December
       2026 gave 9.42 % and 9.47 % for the two, and 4.30 % at 1 µm width,
       and passed.

Third round: trim study and trim ROM
------------------------------------

These findings come from "Design review of the architecture", section
"Third round: trim study and trim ROM".

.. list-table::
   :header-rows: 1
   :widths: 5 7 24 22 22 20

   * - Id
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run
     - Status
   * - DR14
     - high
     - signoff's header already sets ``.option seed=1`` and loads the plain
       res_typ and cap_typ sections. ngspice keeps the first seed and the
       first definition of each subcircuit and only warns of the rest, so a
       deck that adds its own seed or statistical sections draws nothing,
       or the same sample for every seed.
     - The trim bench writes its own header from signoff's, with the
       sample's seed first and the resistor and capacitor sections replaced
       by the kit's statistical and mismatch sections in an order that
       draws both.
     - Each sample prints its drawn sheet, and the bench fails when two
       samples are equal or one equals the nominal sample.
     - Covered. ``cavlet/monte_carlo.py`` puts the seed first and loads
       res_typ_mismatch and cap_typ_mismatch followed by the parameter part
       of res_typ_stat and cap_typ_stat, without their second copy of the
       models. ``tests/test_trim_bench.py`` shows in ngspice that this draws
       the sheet and the mismatch of both rppd and cap_cmim, and that the
       kit's own sections loaded one after the other leave two cap_cmim
       equal. The bench reads each sample's sheet before and after its
       sweep. The run of 20 December 2026 drew 40 different sheets from
       243.13 to 274.25 Ω.
   * - DR15
     - high
     - The first-order slope used with the fixed curvature reads every die
       about 1 K off at both ends, which three sigma about the mean does not
       see, and 27 C is not on the sweep grid.
     - Slope and offset come from the curvature-corrected fit, the trim
       grid adds 27 C, the bench prints the mean error at every point and
       the no-gradient figure has a name of its own.
     - A test that trims the nominal tt sweep and reads it back within
       0.05 K at every point.
     - Covered for the bridge phase, missed for the sensor phase. The
       nominal bridge phase reads back within 0.035 K. The nominal sensor
       phase is 0.19 K off at −40 C, because the drive lag adds curvature
       that the stored bridge curvature lacks, and the case is listed as
       miss:trim_lag_curvature. The bench prints this as the mean error at
       −40 C.
   * - DR16
     - high
     - Trim words from the bridge core alone leave the drive lag's drift in
       every die, 1.8 K at −40 C and 1.6 K at 85 C.
     - The words come from the one code that sums bridge phase and drive
       lag, and until a lag table exists the contents file says that its
       words are provisional.
     - The summed-phase row guards the sum, and the decode test holds the
       words against the study's coefficients.
     - Covered. The trim bench and the summed bench both form the sum with
       ``sensor_phase_deg``, the trim bench from the lag table that
       ``benches/drive_fit.py --store`` keeps from a named drive run. The
       words are not provisional.
   * - DR17
     - high
     - The expected figures were wrong. The review measured σ_offset
       1.37 deg, r 0.45 and a trim error of 0.36 K with the gradient and
       0.40 K without it, with the slope spread coming from the resistance
       that does not follow the sheet.
     - The trim_error stretch row is expected to miss, and the study breaks
       the error down by statistical parameter and states what the resistor
       array would need for 0.1 K.
     - The trim bench, with the breakdown in the design notes.
     - Covered. The bench gives σ_offset 1.367 deg, r 0.452, and 0.494 K
       with the gradient and 0.560 K without it. The review's 0.36 K turned
       the slope spread into kelvin with the mean slope, while the
       read-back through the curvature sees a slope 1.44 times flatter at
       −40 C. "Monte Carlo temperature study and trim" gives the breakdown
       (0.328 K from the sheet and 0.373 K from the capacitor area term) and
       the estimates for 0.1 K.
   * - DR18
     - high
     - The leak bench's check that a clock stopped high keeps its 1 could
       only print a leak figure, which no binding row reads, so a ROM
       without its keeper would pass CI. A cell leaks 0.05 pA at tt and
       22 pA at ff and 85 C, so a floating 50 fF line falls 1 V in about
       250 ms at tt but 0.5 ms at ff.
     - The leak bench prints leak.hold_errors, held at zero by a row of the
       project's own at a corner where the line visibly falls within the
       run.
     - A planted patch that removes the keepers must fail that row.
     - Covered. The row hold_high in ``signoff/trim_rom.toml`` holds
       leak.hold_errors at zero at ff, after 4 ms with the clock stopped
       high following a read of address 7, which holds 1111. The fault
       no_keeper removes the four keepers from the layout and the schematic
       and is caught by that row with all 4 outputs lost
       (``signoff run signoff/trim_rom.toml``, 20 December 2026).

Fourth round: hand-over views
-----------------------------

These findings come from "Design review of the architecture", section
"Fourth round: hand-over views". DR24 belongs to the next accuracy study.

.. list-table::
   :header-rows: 1
   :widths: 5 7 24 22 22 20

   * - Id
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run
     - Status
   * - DR19
     - high
     - A Verilog-A bridge that lumps each resistor string's inner
       capacitance at its ends is 79.5 mdeg off the bridge model at tt and
       27 C, against the 20 mdeg row, and a test of element totals passes it.
     - The generator draws every rppd unit as its own section, with each
       wiring capacitor at its junction, from the extracted netlist.
     - An own row holds the model's bridge network against the sweep deck
       within 0.5 mdeg at the 14 sweep temperatures, and a test shows that
       a lumped string fails it.
     - Covered. ``cavlet/veriloga.py`` writes every element of the
       extracted wien_core as the bridge model flattens it and joins only
       what cannot change a port current. The row va_bridge gave 0.2031 to
       0.2034 mdeg (``signoff sim signoff/wien_bridge.toml va_ac --corner
       tt``, 20 December 2026), which is the depletion of the rppd body that
       the bridge model also leaves out. ``tests/test_veriloga.py`` joins
       each resistor string of the generator's network into one resistor
       and moves the capacitance of its inner nodes half to each end. That
       network is 60.8 mdeg off the extracted core at 27 C by nodal
       analysis, and the test holds it outside the row's limits, while the
       generator's own network is 0.001 mdeg off. Our lumping keeps the
       wiring capacitance between the strings, which may be why it stays
       below the review's 79.5 mdeg.
   * - DR20
     - medium
     - The drive bench measures its lag at DP with the bridge as load, so a
       lag fitted to that figure with an output resistance added after it
       lags 5.6 to 6.3 mdeg too far.
     - The generator solves for the lag's time constant with the model's
       output resistance and bridge in place.
     - A hand check of the model's DP phase against the lag table at −40,
       27 and 85 C.
     - Covered. The generator takes τ = tan(lag + loading)/(2π · 500 kHz),
       where the loading is the phase of DP − DN against the open-circuit
       drive with 9.36 Ω in front of the core, and it stops if the printed
       time constants miss the table by more than 0.001 mdeg. An AC run by
       hand gave the model's drive lag, its wien_bridge phase less its
       wien_core phase, as 110.5289, 120.6013 and 130.6560 mdeg at −40, 27
       and 85 C, equal to the table ("Sensor bridge block", section
       Verilog-A model, Hand checks).
   * - DR21
     - high
     - signoff runs a row without ``at`` and a row with ``at`` as separate
       runs, so a va bench that shares the summed transient would run 12
       whole-block transients, and CI on two cores would pass 60 minutes.
     - summed_phase drops ``at``. One bench va holds the model and the
       block in one deck and loops over −40, 27 and 85 C in one run. An own
       row on the span of the block's transient phase takes over the guard
       of DR12, and the model's AC rows sit in a bench of their own.
     - The span row, stuck_drive_temperature on the summed figure, and the
       .ci/run time on two cores.
     - Covered. ``benches/va.py`` runs each temperature's drive and va
       decks in a folder of its own and prints phase_error_deg,
       summed_error_mdeg and span_deg. The row transient_span gave
       0.805 degrees, and the va_ac bench holds the rows va_bridge and
       va_sweep. .ci/run on a clean clone of 71c3a07 with an empty HOME
       took 1988 s on two cores (``taskset -c 2,3``) on 20 December 2026,
       while the run of 497f290 shared the machine on two other cores, of
       which the wien_bridge run's checks took 1472 s (spec 928 s, faults
       447 s). The run of 497f290, whose va deck still measured six
       periods, took 2263 s under ``taskset -c 0,1`` beside it.
   * - DR22
     - medium
     - The command benches copy the kit's .spiceinit into their folder,
       which ngspice takes ahead of signoff's, so a model loaded through
       [spice] osdi is never loaded, and a fault that patches the generator
       changes nothing when ``make build`` only compiles a committed file.
     - The bench writes the osdi line into the .spiceinit it copies.
       ``make build`` writes the model from ``signoff extract`` and a
       committed lag table of a named drive run, compiles it, and a
       [[rebuilt]] entry holds the committed file equal to it.
     - va_no_lag caught, and [[rebuilt]] passing.
     - Covered. ``signoff_osdi`` in ``cavlet/command_bench.py`` reads the
       line from signoff's .spiceinit and fails when there is none, and the
       va and va_ac benches add it to their copies. ``make build`` writes
       the model into build/veriloga and compiles it, and the [[rebuilt]]
       entry passed. The fault va_no_lag was caught by va_sweep with 104.81
       to 125.01 mdeg over the 14 temperatures (``signoff run
       signoff/wien_bridge.toml``, 20 December 2026).
   * - DR23
     - high
     - CACE points its device netlist at the schematic, captured again
       from xschem on every run, so the datasheet would print f0 of
       495.9 kHz against 470.4 kHz extracted at tt and 27 C. It runs every
       combination of its conditions, so three corner libraries as
       conditions make 27 corners, none tied to its supply and
       temperature, and whole-block transients at 14 temperatures would
       take about 20 CPU-hours.
     - The testbenches include the netlists of ``signoff extract`` and
       check their first line. One ``corner`` condition selects an include
       with the three ``.lib`` lines, the supply and the temperature. Phase
       against temperature runs by AC on wien_core, transients only at each
       corner's point. The CI point is f0 by AC against ac.f0_khz.
     - The CI point within 0.01 % of signoff's figure.
     - Covered. Each testbench in ``cace/templates`` includes
       build/extracted/CELL.spice and stops ngspice with exit code 1 when
       its first line does not say that Magic extracted it, and
       ``scripts/cace.sh`` makes the symbols primitives so that xschem
       writes no schematic beside it. A first trial run without that gave
       495.92 kHz. The grid is 64 runs, 9 of them whole-block transients,
       in 64 s on 8 cores (the first ``make datasheet``, 20 December 2026).
       ``tests/test_cace.py`` gave 470.4026 kHz from CACE against
       470.401 kHz from ``signoff sim signoff/wien_bridge.toml ac --corner
       tt``, 3.4e-6 apart ("Sensor bridge block", section CACE datasheet).

Probes of the landed block
--------------------------

A probe changes the landed design or its stimulus in a copy and simulates it,
to find a fault that no check sees. Each row names what now covers its case.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Check that covers it
     - Status
   * - The right-hand VDD strap from the driver pair to the ring was left
       out, so the right chain drew its supply along the pair's own strap
       from the left. The block still passed DRC and LVS, since the strap
       joins the ring on the left as well.
     - The mirror check ``make check-mirror`` (``cavlet/checks/mirror.py``)
       and the planted fault vdd_strap_right_open, whose patch leaves the
       strap out.
     - Covered. The drawn block passes the check with only the listed
       output drops, and the fault fails it on Metal2 ("Sensor bridge
       block", section Symmetry).
   * - Clocks with 3 ns edges were reported to take delay_mismatch past its
       limit at ss, and faster edges to shorten the drive lag. Not run here.
     - No bench. The datasheet asks for edges of 1 ns or less.
     - Documented.
