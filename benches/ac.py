"""ac: zero-phase frequency of the bridge core wien_core, and its phase at f_drive against the bridge model."""

import cmath
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# The model solves a few hundred nodes at a time, where BLAS threads only cost time, and
# signoff runs one bench per core. numpy reads these when it is first imported.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

from cavlet.bridge_model import Bridge, ModelError  # noqa: E402
from cavlet.spice import SpiceError, wrdata_table  # noqa: E402

LOW_HZ = 100e3
HIGH_HZ = 3e6
POINTS_PER_DECADE = 400
DRIVE_HZ = 500e3
PORTS = ["DP", "DN", "OUTP", "OUTN", "VSS"]
VARIABLES = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "PDK_ROOT"]
DATA = "ac.data"
DRIVE_DATA = "drive.data"

ERROR = re.compile(r"error|fatal|abort|unable to|can't|cannot|couldn't|could not|not found|undefined|"
                   r"too (few|many)|singular|no such|iteration limit|timestep too small", re.IGNORECASE)


class BenchError(Exception):
    pass


def settings(environment):
    missing = [name for name in VARIABLES if not environment.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    folder = Path(environment["SIGNOFF_DIR"]).resolve()
    header = Path(environment["SIGNOFF_HEADER"]).resolve()
    netlist = Path(environment["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    if not folder.is_dir():
        raise BenchError(f"{folder}: no such folder")
    try:
        vdd = float(environment["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {environment['SIGNOFF_VDD']!r}") from None
    if not vdd > 0:
        raise BenchError(f"SIGNOFF_VDD must be positive, not {vdd}")
    try:
        temperature = float(environment["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is not a number: {environment['SIGNOFF_TEMP']!r}") from None
    init = Path(environment["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    if not init.is_file():
        raise BenchError(f"{init}: no such file, so ngspice can't load the kit's device models")
    return folder, header, netlist, vdd, temperature, init


def check_ports(netlist):
    """The deck connects wien_core by position, so its ports must come as DP DN OUTP OUTN VSS."""
    text = re.sub(r"\n\+", " ", netlist.read_text())
    found = re.search(r"(?im)^\.subckt\s+wien_core\b(.*)$", text)
    if not found:
        raise BenchError(f"{netlist}: no .subckt wien_core")
    ports = [word.upper() for word in found[1].split() if "=" not in word and word.upper() != "PARAMS:"]
    if ports != PORTS:
        raise BenchError(f"{netlist}: wien_core has ports {' '.join(ports)}, expected {' '.join(PORTS)}")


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


def run_ngspice(deck, init):
    folder = deck.parent
    log = folder / "ac.log"
    for name in (DATA, DRIVE_DATA):
        (folder / name).unlink(missing_ok=True)

    # ngspice takes the .spiceinit in its working folder ahead of the one that signoff
    # offers through SPICE_USERINIT_DIR, so this copy is the one in force.
    shutil.copyfile(init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as file:
        file.write("set num_threads=1\n")

    # The kit's .spiceinit finds its OSDI models through $PDK, which a shell set up
    # for another kit points elsewhere, so we set it here.
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                  stdout=output, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise BenchError("ngspice is not on the PATH") from None

    errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if ERROR.search(line)]
    if errors:
        raise BenchError(f"ngspice failed: {errors[0]} (see {log})")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with code {done.returncode} (see {log})")
    for name in (DATA, DRIVE_DATA):
        if not (folder / name).is_file():
            raise BenchError(f"ngspice wrote no {name} (see {log})")
    return (folder / DATA).read_text(errors="replace"), (folder / DRIVE_DATA).read_text(errors="replace")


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
    if bridge.kit.temperature is not None and bridge.kit.temperature != temperature:
        raise BenchError(f"the header sets .temp {bridge.kit.temperature:g} but SIGNOFF_TEMP is {temperature:g}")
    try:
        return bridge.phase_degrees(DRIVE_HZ, temperature)
    except ModelError as error:
        raise BenchError(f"bridge model: {error}") from None


def main():
    try:
        folder, header, netlist, vdd, temperature, init = settings(os.environ)
        check_ports(netlist)
        deck = write_deck(folder, header, netlist, vdd)
        sweep_text, drive_text = run_ngspice(deck, init)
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
