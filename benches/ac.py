"""ac: zero-phase frequency of the bridge core wien_core, and its phase at f_drive against the bridge model."""

import cmath
import math
import os
import re
import sys
from pathlib import Path

# The model solves a few hundred nodes at a time, where BLAS threads only cost time, and
# signoff runs one bench per core. numpy reads these when it is first imported.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

from cavlet.bridge_model import Bridge, ModelError  # noqa: E402
from cavlet.command_bench import BenchError, check_ports, check_temperature, run_ngspice, settings  # noqa: E402
from cavlet.spice import SpiceError, wrdata_table  # noqa: E402

LOW_HZ = 100e3
HIGH_HZ = 3e6
POINTS_PER_DECADE = 400
DRIVE_HZ = 500e3
PORTS = ["DP", "DN", "OUTP", "OUTN", "VSS"]
DATA = "ac.data"
DRIVE_DATA = "drive.data"


def write_deck(folder, header, netlist, vdd):
    middle = f"{vdd / 2:g}"
    deck = folder / "ac.sp"
    deck.write_text(f"""* ac: zero-phase frequency of wien_core
.include "{header}"
.include "{netlist}"

xdut dp dn outp outn 0 wien_core
vdrivep dp 0 dc {middle} ac 0.5
vdriven dn 0 dc {middle} ac -0.5

* ngspice counts a source's current from its plus node through the source, so
* i(voutp) is the current that the bridge delivers into OUTP.
voutp outp 0 dc {middle}
voutn outn 0 dc {middle}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
ac dec {POINTS_PER_DECADE} {LOW_HZ:g} {HIGH_HZ:g}
let ratio = (i(voutp) - i(voutn)) / (v(dp) - v(dn))
wrdata {DATA} real(ratio) imag(ratio)
ac lin 1 {DRIVE_HZ:g} {DRIVE_HZ:g}
let ratio = (i(voutp) - i(voutn)) / (v(dp) - v(dn))
wrdata {DRIVE_DATA} real(ratio) imag(ratio)
.endc
.end
""")
    return deck


def read_table(text, name):
    """(frequency, output current over drive) pairs from the table that wrdata writes."""
    try:
        rows = wrdata_table(text, ["frequency", "real(ratio)", "imag(ratio)"], name)
    except SpiceError as error:
        raise BenchError(str(error)) from None
    return [(frequency, complex(real, imaginary)) for frequency, real, imaginary in rows]


def read_sweep(text):
    """The sweep from 100 kHz to 3 MHz."""
    sweep = read_table(text, DATA)
    if len(sweep) < 2:
        raise BenchError(f"{DATA}: {len(sweep)} points, too few for a sweep")
    if any(later <= earlier for (earlier, _), (later, _) in zip(sweep, sweep[1:])):
        raise BenchError(f"{DATA}: the frequencies do not rise")
    if sweep[0][0] > LOW_HZ * (1 + 1e-9) or sweep[-1][0] < HIGH_HZ * (1 - 1e-9):
        raise BenchError(f"{DATA}: the sweep runs from {sweep[0][0]:g} to {sweep[-1][0]:g} Hz, "
                         f"short of {LOW_HZ:g} to {HIGH_HZ:g} Hz")
    return sweep


def phase_degrees(ratio):
    return math.degrees(cmath.phase(ratio))


def zero_crossings(sweep):
    """Frequencies where the phase passes through zero, interpolated linearly in log frequency.

    We take only steps where the real part stays positive. With OUTP and OUTN swapped the
    phase sits near 180 degrees and wraps from +180 to -180, which is no zero crossing.
    """
    crossings = []
    for (low, low_ratio), (high, high_ratio) in zip(sweep, sweep[1:]):
        if low_ratio.real <= 0 or high_ratio.real <= 0:
            continue
        low_phase, high_phase = cmath.phase(low_ratio), cmath.phase(high_ratio)
        if (low_phase > 0) != (high_phase > 0):
            share = low_phase / (low_phase - high_phase)
            crossings.append(math.exp(math.log(low) + share * (math.log(high) - math.log(low))))

    # ngspice may end a decade sweep one step past its stop frequency
    return [frequency for frequency in crossings if LOW_HZ <= frequency <= HIGH_HZ]


def zero_phase_frequency(sweep):
    crossings = zero_crossings(sweep)
    span = f"between {LOW_HZ / 1e3:g} kHz and {HIGH_HZ / 1e6:g} MHz"
    if not crossings:
        message = (f"no zero-phase crossing {span}; the phase is {phase_degrees(sweep[0][1]):+.1f} deg "
                   f"at the low end and {phase_degrees(sweep[-1][1]):+.1f} deg at the high end")
        if all(ratio.real < 0 for _, ratio in sweep):
            message += ", in antiphase throughout as if OUTP and OUTN were swapped"
        raise BenchError(message)
    if len(crossings) > 1:
        listed = ", ".join(f"{frequency / 1e3:.1f}" for frequency in crossings)
        raise BenchError(f"{len(crossings)} zero-phase crossings {span} (at {listed} kHz), expected one")
    return crossings[0]


def read_drive(text):
    """The output current over drive at f_drive alone."""
    table = read_table(text, DRIVE_DATA)
    if len(table) != 1 or abs(table[0][0] / DRIVE_HZ - 1) > 1e-9:
        raise BenchError(f"{DRIVE_DATA}: expected one point at {DRIVE_HZ / 1e3:g} kHz, found {len(table)}")
    return table[0][1]


def model_phase(netlist, header, temperature):
    """The bridge model's phase at f_drive, at the corner that the header includes."""
    try:
        bridge = Bridge(netlist, header)
    except ModelError as error:
        raise BenchError(f"bridge model: {error}") from None
    try:
        return bridge.phase_degrees(DRIVE_HZ, temperature)
    except ModelError as error:
        raise BenchError(f"bridge model: {error}") from None


def main():
    try:
        folder, header, netlist, vdd, temperature, init = settings(os.environ)
        check_temperature(header, temperature)
        check_ports(netlist, "wien_core", PORTS)
        deck = write_deck(folder, header, netlist, vdd)
        texts = run_ngspice(deck, init, (DATA, DRIVE_DATA))
        sweep_text, drive_text = texts[DATA], texts[DRIVE_DATA]
        frequency = zero_phase_frequency(read_sweep(sweep_text))
        simulated = phase_degrees(read_drive(drive_text))
        modelled = model_phase(netlist, header, temperature)
    except BenchError as error:
        print(f"ac: {error}", file=sys.stderr)
        return 1

    # The row judges the size of the error, and the two phases show its sign.
    print(f"f0_khz = {frequency / 1e3:.3f}")
    print(f"phase_deg = {simulated:.6f}")
    print(f"model_phase_deg = {modelled:.6f}")
    print(f"model_error_deg = {abs(simulated - modelled):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
