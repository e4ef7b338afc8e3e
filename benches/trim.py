"""trim: one-point trim of the sensor phase over 40 Monte Carlo samples of wien_core."""

import argparse
import concurrent.futures
import datetime
import math
import os
import re
import sys
import tomllib
from pathlib import Path

from cavlet import trim, trim_words
from cavlet.command_bench import (BenchError, check_ports, check_temperature, deck_text, loop_over, run_ngspice,
                                  settings, signoff_version)
from cavlet.monte_carlo import DrawError, statistical_header
from cavlet.sensor_phase import PhaseError, read_lag_table, sensor_phase_deg, sweep_points
from cavlet.temperature_fit import FitError, read_curvature

ROOT = Path(__file__).resolve().parent.parent
SWEEP_DECK = ROOT / "benches" / "sweep.sp"
CURVATURE = ROOT / "benches" / "sweep_curvature.toml"
LAG_TABLE = ROOT / "benches" / "drive_lag.toml"
COEFFICIENTS = ROOT / "benches" / "trim_coefficients.toml"
NOMINAL = ROOT / "benches" / "trim_nominal.toml"
CONTENTS = ROOT / "cavlet" / "rom" / "contents.txt"
RESULTS = "population.toml"

CORE_PORTS = ["DP", "DN", "OUTP", "OUTN", "VSS"]
SEEDS = tuple(range(1, 41))
STORE_CORNER = "tt"
STORE_COMMAND = "signoff sim signoff/wien_bridge.toml trim --corner tt"

# A probe resistor whose value is the drawn rppd sheet, read before and after the sweep
SHEET_PROBE = ["rtrim_sheet trim_sheet 0 r={rsh_rppd}", "vtrim_sheet trim_sheet 0 dc 0"]
SHEET_READ = """.control
set numdgt=12
let sheet_{when} = @rtrim_sheet[resistance]
print sheet_{when}
.endc"""
SHEET_DRAWS = ("all", "process", "rsh_rppd")
SHEET = re.compile(r"(?m)^sheet_(before|after) = (\S+)\s*$")


def sweep_grid():
    """The sweep deck's temperatures with the trim point, 27 C, added."""
    found = re.findall(r"(?m)^\s*foreach\s+celsius\s+([-\d .]+)$", SWEEP_DECK.read_text())
    if len(found) != 1:
        raise BenchError(f"{SWEEP_DECK}: no single 'foreach celsius' loop")
    return sorted({float(word) for word in found[0].split()} | {trim.REFERENCE_C})


def sample_deck(header, netlist, netlist_text, grid):
    """The sweep deck over the trim grid, with the sheet read before and after it."""
    text = loop_over(deck_text(SWEEP_DECK, header, netlist, netlist_text), grid, SWEEP_DECK)
    lines = text.rstrip("\n").splitlines()
    controls = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if not controls:
        raise BenchError(f"{SWEEP_DECK}: no .control block to read the sheet before")
    first_control = controls[0]
    lines[first_control:first_control] = SHEET_PROBE + SHEET_READ.format(when="before").splitlines()
    lines[-1:-1] = SHEET_READ.format(when="after").splitlines()
    return "\n".join(lines) + "\n"


def read_sheet(log_text, source):
    found = dict(SHEET.findall(log_text))
    if set(found) != {"before", "after"}:
        raise BenchError(f"{source}: the run printed no drawn sheet before and after its sweep")
    values = {}
    for when, text in found.items():
        try:
            values[when] = float(text)
        except ValueError:
            raise BenchError(f"{source}: the drawn sheet {text!r} is not a number ({when} the sweep)") from None
    before, after = values["before"], values["after"]
    if before != after:
        raise BenchError(f"{source}: the drawn sheet moved from {before} to {after} ohm during the sweep, "
                         f"so its points are not one sample")
    return before


def read_table(text, grid, source):
    """Bridge phases of a sample's sweep, which must hold every grid temperature in order."""
    try:
        temperatures, phases = sweep_points(text, str(source))
    except PhaseError as error:
        raise BenchError(str(error)) from None
    if len(temperatures) != len(grid) or any(abs(a - b) > 1e-9 for a, b in zip(temperatures, grid)):
        listed = " ".join(f"{celsius:g}" for celsius in temperatures) or "none"
        raise BenchError(f"{source}: temperatures {listed} C, expected the grid "
                         f"{' '.join(f'{celsius:g}' for celsius in grid)} C")
    return phases


def run_sample(folder, header_text, netlist, netlist_text, init, grid, lags, seed, draw):
    """One sample in a folder of its own. Seed None runs signoff's header unchanged."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text if seed is None else statistical_header(header_text, seed, draw))
    deck = folder / "trim.sp"
    deck.write_text(sample_deck(header, netlist, netlist_text, grid))
    table = run_ngspice(deck, init, ["sweep.data"])["sweep.data"]
    sheet = read_sheet(deck.with_suffix(".log").read_text(errors="replace"), deck.with_suffix(".log"))
    bridge = read_table(table, grid, folder / "sweep.data")
    phases = tuple(sensor_phase_deg(phase, celsius, lags) for celsius, phase in zip(grid, bridge))
    return trim.Sample(seed or 0, sheet, tuple(grid), phases)


def check_draws(samples, nominal, draw):
    """Every sample must differ from the others and from the nominal run in what it drew.

    A draw that leaves the rppd sheet typical is told apart by the phase at 27 C instead,
    so a draw of a parameter that no element of the netlist uses fails here.
    """
    def drawn(sample):
        return sample.sheet_ohm if draw in SHEET_DRAWS else sample.phase_at(trim.REFERENCE_C)

    what = "sheet" if draw in SHEET_DRAWS else "phase at 27 C"
    seen = {}
    for sample in samples:
        value = drawn(sample)
        if value == drawn(nominal):
            raise BenchError(f"sample {sample.seed} has the nominal {what} {value}, so it drew nothing")
        if value in seen:
            raise BenchError(f"samples {seen[value]} and {sample.seed} have the same {what} {value}, "
                             f"so their seeds were not used")
        seen[value] = sample.seed


def study(samples, curvature):
    fits = [trim.fit(sample.temperatures, sample.phases_deg, curvature) for sample in samples]
    population = trim.population(fits)
    with_gradient = trim.errors(samples, population.coefficients, curvature)
    fixed = trim.Coefficients(population.mean_slope_deg_per_k, population.mean_offset_deg, 0.0)
    without_gradient = trim.errors(samples, fixed, curvature)
    return fits, population, with_gradient, without_gradient


def write_results(path, corner, draw, population):
    path.write_text(f"corner = {corner!r}\n"
                    f"draw = {draw!r}\n"
                    f"samples = {len(SEEDS)}\n"
                    f"slope_deg_per_k = {population.mean_slope_deg_per_k!r}\n"
                    f"offset_deg = {population.mean_offset_deg!r}\n"
                    f"gradient_per_k = {population.gradient_per_k!r}\n"
                    f"sigma_offset_deg = {population.sigma_offset_deg!r}\n")


def store(folder, path, nominal_path, version, today):
    """Write the coefficients of a typical-corner run with every statistic drawn, and its nominal sweep."""
    results = folder / RESULTS
    if not results.is_file():
        raise BenchError(f"{results}: no such file, so {folder} holds no finished trim run")
    try:
        stored = tomllib.loads(results.read_text(errors="replace"))
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{results}: not readable as TOML ({error})") from None
    if stored.get("corner") != STORE_CORNER or stored.get("draw") != "all":
        raise BenchError(f"{results}: a run at {stored.get('corner')} drawing {stored.get('draw')}, but the "
                         f"coefficients come from the {STORE_CORNER} corner with every statistic drawn")
    keys = ("slope_deg_per_k", "offset_deg", "gradient_per_k", "sigma_offset_deg")
    for key in keys:
        value = stored.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{results}: {key} is missing or not a finite number")
    grid = sweep_grid()
    table = folder / "nominal" / "sweep.data"
    if not table.is_file():
        raise BenchError(f"{table}: no such file, so the run has no nominal sweep")
    phases = read_table(table.read_text(errors="replace"), grid, table)

    try:
        source = folder.resolve().relative_to(ROOT)
    except ValueError:
        source = folder.resolve()
    first = (f"# Generated by benches/trim.py --store from {source}, the run of "
             f"`{STORE_COMMAND}` ({version}) on {today.isoformat()}.\n")
    path.write_text(first + "".join(f"{key} = {stored[key]!r}\n" for key in keys) + "provisional = false\n")
    nominal_path.write_text(first + "# Bridge phase of the nominal run, without the drive lag\n"
                            f"temperatures_c = [{', '.join(f'{celsius:g}' for celsius in grid)}]\n"
                            f"bridge_phases_deg = [{', '.join(repr(phase) for phase in phases)}]\n")


def print_figures(samples, fits, population, with_gradient, without_gradient):
    worst, where = with_gradient.worst()
    column = with_gradient.temperatures.index(where)
    for sample, item, errors in zip(samples, fits, with_gradient.by_sample):
        print(f"trim: seed {sample.seed}, sheet {sample.sheet_ohm:.4f} ohm, slope "
              f"{1000 * item.slope_deg_per_k:.6f} mdeg/K, offset {item.offset_deg:.6f} deg, "
              f"phase at 27 C {sample.phase_at(trim.REFERENCE_C):.6f} deg, error at {where:g} C {errors[column]:.5f} K")
        print(f"sheet_ohm = {sample.sheet_ohm:.6f}")
        print(f"slope_mdeg_per_k = {1000 * item.slope_deg_per_k:.6f}")
        print(f"offset_deg = {item.offset_deg:.6f}")

    print(f"mean_slope_mdeg_per_k = {1000 * population.mean_slope_deg_per_k:.6f}")
    print(f"sigma_slope_mdeg_per_k = {1000 * population.sigma_slope_deg_per_k:.6f}")
    print(f"mean_offset_deg = {population.mean_offset_deg:.6f}")
    print(f"sigma_offset_deg = {population.sigma_offset_deg:.6f}")
    print(f"correlation = {population.correlation:.4f}")
    print(f"gradient_ppm_per_k = {1e6 * population.gradient_per_k:.4f}")

    for celsius, error, spread in zip(with_gradient.temperatures, with_gradient.means_k,
                                      with_gradient.three_sigmas_k):
        print(f"trim: at {celsius:g} C the mean error is {error:.4f} K and three sigma {spread:.4f} K")
        print(f"mean_error_k = {error:.5f}")
    worst_fixed, where_fixed = without_gradient.worst()
    print(f"trim: three sigma is largest at {where:g} C with the gradient and at {where_fixed:g} C without it")
    print(f"error_k = {worst:.5f}")
    print(f"error_fixed_slope_k = {worst_fixed:.5f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--store", metavar="FOLDER", type=Path,
                        help=f"write {COEFFICIENTS.relative_to(ROOT)} from the {STORE_CORNER} run in FOLDER")
    parser.add_argument("--draw", default="all",
                        help="what the samples draw: all (the default), process, mismatch, resistor_mismatch, "
                             "capacitor_mismatch, or one process parameter of the kit such as rsh_rppd")
    arguments = parser.parse_args()

    try:
        if arguments.store:
            store(arguments.store, COEFFICIENTS, NOMINAL, signoff_version(), datetime.date.today())
            print(f"trim: wrote {COEFFICIENTS.relative_to(ROOT)} and {NOMINAL.relative_to(ROOT)}")
            return 0

        folder, header, netlist, vdd, temperature, init = settings(os.environ)
        check_temperature(header, temperature)
        check_ports(netlist, "wien_core", CORE_PORTS)
        corner = os.environ.get("SIGNOFF_CORNER", "")
        header_text = header.read_text(errors="replace")
        netlist_text = netlist.read_text(errors="replace")
        grid = sweep_grid()
        curvature = read_curvature(CURVATURE)
        lags = read_lag_table(LAG_TABLE)

        # Each sample runs in a folder of its own on one ngspice thread
        workers = min(len(SEEDS), len(os.sched_getaffinity(0)))
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            nominal = pool.submit(run_sample, folder / "nominal", header_text, netlist, netlist_text, init,
                                  grid, lags, None, arguments.draw)
            jobs = [pool.submit(run_sample, folder / f"sample_{seed:02d}", header_text, netlist, netlist_text,
                                init, grid, lags, seed, arguments.draw) for seed in SEEDS]
            nominal = nominal.result()
            samples = [job.result() for job in jobs]

        check_draws(samples, nominal, arguments.draw)
        fits, population, with_gradient, without_gradient = study(samples, curvature)

        # The same samples trimmed with the words that the ROM holds
        with_rom_words = trim.errors(samples, trim_words.decode(CONTENTS), curvature)
        write_results(folder / RESULTS, corner, arguments.draw, population)
    except (BenchError, DrawError, FitError, PhaseError, trim.TrimError, trim_words.ContentsError) as failure:
        print(f"trim: {failure}", file=sys.stderr)
        return 1

    print(f"trim: {len(samples)} samples drawing {arguments.draw} at {corner or 'an unnamed corner'}, "
          f"nominal sheet {nominal.sheet_ohm:.4f} ohm")
    print_figures(samples, fits, population, with_gradient, without_gradient)
    worst, where = with_rom_words.worst()
    print(f"trim: with the ROM's words, three sigma is largest at {where:g} C")
    print(f"error_rom_words_k = {worst:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
