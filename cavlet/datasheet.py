"""The datasheet of the sensor bridge and the trim ROM, rendered from committed results."""

import argparse
import csv
import dataclasses
import datetime
import io
import math
import re
import sys
import tomllib
from pathlib import Path

import jinja2

from cavlet import temperature_fit, trim_words
from cavlet.lef import LefError, read_lef
from cavlet.rom import contents
from cavlet.sensor_phase import PhaseError, read_supply_lags

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = Path(__file__).resolve().parent / "templates"
PAGE = "wien_bridge.md"
GENERATOR = "python -m cavlet.datasheet"

BLOCKS = ("wien_bridge", "trim_rom")
CACE_TABLES = {
    "f0": ["corner", "temperature", "f0_khz"],
    "phase": ["corner", "temperature", "phase_deg"],
    "zout": ["corner", "dp_low_ohm", "dn_high_ohm", "dp_high_ohm", "dn_low_ohm"],
    "supply_current": ["corner", "idd_ua"],
    "supply_current_vdd": ["corner", "vdd", "idd_ua"],
    "delay": ["corner", "delay_p_ps", "delay_n_ps", "mismatch_ps", "skew_ps"],
}

# CACE tables with one row at each corner's own point
CORNER_TABLES = ("zout", "supply_current", "delay")
TIMING = "trim_rom_address_timing"
VALUES_HEADING = ["row", "where", "value", "unit", "netlist"]
TIMING_HEADING = ["corner", "setup_ns", "hold_ns"]

# The setup time that the ROM states, which no bench applies. The stated hold is the
# one that the read bench applies, and is read from it.
STATED_SETUP_NS = 3.0

SIGNIFICANT = 5


class DatasheetError(Exception):
    """A source of the datasheet that is missing or cannot be read."""


@dataclasses.dataclass(frozen=True)
class Sources:
    """Where the renderer reads, relative to the project's root."""

    root: Path = ROOT
    cace: str = "doc/datasheet/cace"
    values: str = "doc/datasheet/signoff"
    pending: str = "signoff/pending"
    lef: str = "views/lef/wien_bridge.lef"
    contents: str = "cavlet/rom/contents.txt"
    curvature: str = "benches/sweep_curvature.toml"
    lags: str = "benches/drive_lag.toml"
    read_bench: str = "benches/read.sp"

    def path(self, name):
        return self.root / getattr(self, name)


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    about: str
    unit: str
    minimum: float | None
    maximum: float | None
    stretch: bool


@dataclasses.dataclass(frozen=True)
class Value:
    row: str
    corner: str | None
    detail: str
    value: float
    unit: str


@dataclasses.dataclass(frozen=True)
class Line:
    """One row of a specification table as the page shows it."""

    name: str
    about: str
    unit: str
    limit: str
    cells: dict
    margin: str
    worst_corner: str
    status: str
    pending: str


# Reading

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def first_line(path):
    text = read_text(path)
    return text.splitlines()[0] if text else ""


def read_table(path, heading, comment="#"):
    """The rows of a committed CSV file whose first line is a comment naming its source."""
    text = read_text(path)
    lines = text.splitlines()
    if not lines or not lines[0].startswith(comment):
        raise DatasheetError(f"{path}: the first line does not name the run that made the table")
    rows = list(csv.reader(io.StringIO("\n".join(lines[1:]))))
    if not rows or rows[0] != heading:
        raise DatasheetError(f"{path}: the heading is not {','.join(heading)}")
    body = rows[1:]
    if not body:
        raise DatasheetError(f"{path}: the table has no rows")
    for number_, row in enumerate(body, 3):
        if len(row) != len(heading):
            raise DatasheetError(f"{path} line {number_}: {len(row)} fields, expected {len(heading)}")
    return lines[0], body


def cace_run(line, path):
    found = re.search(r"from CACE run (RUN_[0-9_-]+)", line)
    if not found:
        raise DatasheetError(f"{path}: the first line names no CACE run")
    return found.group(1)


def read_cace(folder):
    """The CACE result tables by parameter, as rows of numbers keyed by column, and the one run they name."""
    tables, runs = {}, set()
    for name, heading in CACE_TABLES.items():
        path = Path(folder) / f"{name}.csv"
        text = read_text(path)
        lines = text.splitlines()
        if not lines:
            raise DatasheetError(f"{path} is empty")
        runs.add(cace_run(lines[0], path))
        reader = csv.DictReader(io.StringIO("\n".join(lines[1:])))
        if reader.fieldnames != heading:
            raise DatasheetError(f"{path}: the heading is not {','.join(heading)}")
        reader = list(reader)
        if not reader:
            raise DatasheetError(f"{path}: the table has no rows")
        rows = []
        for number_, row in enumerate(reader, 3):
            if None in row or None in row.values():
                raise DatasheetError(f"{path} line {number_}: the row does not match the heading")
            rows.append({key: value if key == "corner" else number(value, f"{path} line {number_} {key}")
                         for key, value in row.items()})
        tables[name] = rows
    if len(runs) != 1:
        raise DatasheetError(f"the CACE tables in {folder} come from different runs: {', '.join(sorted(runs))}")
    return tables, runs.pop()


def read_limits(config, root):
    """The corners and the specification rows of a signoff configuration and the limits file it includes."""
    try:
        own = tomllib.loads(read_text(config))
        limits_path = Path(root) / own["include"]
        limits = tomllib.loads(read_text(limits_path))
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise DatasheetError(f"{config}: cannot read the configuration and its limits ({error})") from None

    corners = {corner["name"]: corner for corner in limits.get("corner", [])}
    if not corners:
        raise DatasheetError(f"{limits_path} names no corners")
    rows = []
    for spec in limits.get("spec", []) + own.get("spec", []):
        if "name" not in spec or ("min" not in spec and "max" not in spec):
            raise DatasheetError(f"{config}: row {spec.get('name')} has no name or no limit")
        rows.append(Row(spec["name"], spec.get("about", ""), spec.get("unit", ""),
                        spec.get("min"), spec.get("max"), bool(spec.get("stretch", False))))
    return corners, rows


def read_values(path, corners):
    """The figures of a stored signoff run, each with its corner, and the line naming the run."""
    line, body = read_table(path, VALUES_HEADING)
    values = []
    for number_, (row, where, value, unit, netlist) in enumerate(body, 3):
        if netlist != "layout":
            raise DatasheetError(f"{path} line {number_}: {row} is on the {netlist} netlist, "
                                 f"and the datasheet gives figures after extraction only")
        first = re.split(r"[ ,]", where, maxsplit=1)[0]
        corner = first if first in corners else None

        # signoff names the place of a figure that no corner bears on, such as the
        # area, in words, as in "the bounding box of wien_bridge".
        if corner is None and not where.startswith("the "):
            raise DatasheetError(f"{path} line {number_}: {row} is at {where!r}, which names no corner "
                                 f"of the block ({', '.join(corners)})")
        detail = where[len(first):].lstrip(", ") if corner else ""
        if "=" in detail:
            detail = ""
        values.append(Value(row, corner, detail, number(value, f"{path} line {number_}"), unit))
    return line, values


def read_timing(path, corners):
    line, body = read_table(path, TIMING_HEADING)
    timing = {}
    for number_, (corner, setup, hold) in enumerate(body, 3):
        if corner not in corners:
            raise DatasheetError(f"{path} line {number_}: {corner} is not a corner of trim_rom")
        timing[corner] = (number(setup, f"{path} line {number_}"), number(hold, f"{path} line {number_}"))
    missing = [corner for corner in corners if corner not in timing]
    if missing:
        raise DatasheetError(f"{path}: no address timing at {', '.join(missing)}")
    return line, timing


def read_pending(path):
    rows = []
    for line in read_text(path).splitlines():
        if line.strip():
            key, _, reason = line.strip().partition(" ")
            rows.append((key, reason.strip()))
    return rows


def pending_reason(pending, block, row):
    """The reason of the pending row that names this block's row, if there is one."""
    for key, reason in pending:
        fields = key.split(":")
        if block in fields and fields[-1] == row:
            return reason
    return ""


def symbol_pins(path):
    pins = re.findall(r"\{name=(\S+) dir=(\w+)", read_text(path))
    if not pins:
        raise DatasheetError(f"{path} has no pins")
    return pins


def stated_hold_ns(path):
    found = re.search(r"^\.param hold = ([0-9.]+)n\s*$", read_text(path), re.MULTILINE)
    if not found:
        raise DatasheetError(f"{path} has no line .param hold = <time>n")
    return float(found.group(1))


# Figures

def significant(value, digits=SIGNIFICANT):
    text = f"{value:.{digits}g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        text = f"{mantissa}e{int(exponent)}"
    return text.replace("-", "−")


def fixed(value, places):
    return f"{value:.{places}f}".replace("-", "−")


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        return f"{significant(row.minimum)} to {significant(row.maximum)}"
    if row.maximum is not None:
        return f"≤ {significant(row.maximum)}"
    return f"≥ {significant(row.minimum)}"


def margin(row, value):
    """How far a value lies inside the row's limits, negative where it lies outside."""
    inside = math.inf
    if row.maximum is not None:
        inside = min(inside, row.maximum - value)
    if row.minimum is not None:
        inside = min(inside, value - row.minimum)
    return inside


def worst(row, values):
    """The value with the least margin. Of equal margins the first one given is kept."""
    if not values:
        raise DatasheetError(f"row {row.name} has no values")
    least = values[0]
    for value in values[1:]:
        if margin(row, value.value) < margin(row, least.value):
            least = value
    return least


def cell_text(values):
    numbers = [value.value for value in values]
    low, high = min(numbers), max(numbers)
    text = significant(low) if low == high else f"{significant(low)} to {significant(high)}"
    details = sorted({value.detail for value in values if value.detail})
    return f"{text}, {', '.join(details)}" if details else text


def status_text(row, least_margin):
    if least_margin >= 0:
        return "met (stretch)" if row.stretch else "met"
    return "missed (stretch)" if row.stretch else "fails"


def spec_lines(block, corners, rows, values, pending):
    """The specification table of one block: each row's values by corner, its margin and status."""
    lines = []
    for row in rows:
        own = [value for value in values if value.row == row.name]
        reason = pending_reason(pending, block, row.name)
        for value in own:
            if value.unit != row.unit:
                raise DatasheetError(f"row {row.name} is given in {value.unit}, but its limit is in {row.unit}")
        if not own:
            if not reason:
                raise DatasheetError(f"row {row.name} of {block} has no value in the stored run and is not pending")
            lines.append(Line(row.name, row.about, row.unit, limit_text(row), {}, "", "", "pending", reason))
            continue

        cells = {}
        for corner in corners:
            here = [value for value in own if value.corner in (corner, None)]
            if here:
                cells[corner] = cell_text(here)
        least = worst(row, own)
        least_margin = margin(row, least.value)
        lines.append(Line(row.name, row.about, row.unit, limit_text(row), cells,
                          significant(least_margin), least.corner or "all", status_text(row, least_margin), reason))
    return lines


def by_corner(rows, corners, key):
    """One column's values of a CACE table by corner, in the corners' order."""
    found = {row["corner"]: row[key] for row in rows}
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise DatasheetError(f"no {key} at {', '.join(missing)}")
    return [found[corner] for corner in corners]


def check_corners(tables, corners, folder):
    """Each table of a corner's own point holds every corner once and no other."""
    for name in CORNER_TABLES:
        found = [row["corner"] for row in tables[name]]
        if sorted(found) != sorted(corners):
            raise DatasheetError(f"{folder}/{name}.csv holds the corners {', '.join(found)}, "
                                 f"not {', '.join(corners)} once each")

    # The supply sweep runs at the typical corner alone
    found = {row["corner"] for row in tables["supply_current_vdd"]}
    if found != {corners[0]}:
        raise DatasheetError(f"{folder}/supply_current_vdd.csv holds the corners {', '.join(sorted(found))}, "
                             f"not {corners[0]} alone")


def pivot(rows, corners, condition, key):
    """A CACE table as one line per condition value, with a column for each corner."""
    points = sorted({row[condition] for row in rows})
    table = []
    for point in points:
        found = {row["corner"]: row[key] for row in rows if row[condition] == point}
        missing = [corner for corner in corners if corner not in found]
        if missing:
            raise DatasheetError(f"no {key} at {condition} {point:g} for {', '.join(missing)}")
        table.append((point, [found[corner] for corner in corners]))
    return table


@dataclasses.dataclass(frozen=True)
class PhaseFit:
    corner: str
    temperatures: list
    phases: list
    line: list
    error_k: list
    corrected_error_k: list
    characteristic: temperature_fit.Characteristic


def phase_fits(phase_table, corners, stored_curvature):
    """The first-order fit of the phase at each corner, and the residuals in kelvin before and after
    the fixed second-order correction, as the sweep bench forms them."""
    temperatures = [point for point, _ in phase_table]
    fits = []
    for index, corner in enumerate(corners):
        phases = [row[index] for _, row in phase_table]
        try:
            characteristic = temperature_fit.characterise(temperatures, phases, stored_curvature)
        except temperature_fit.FitError as error:
            raise DatasheetError(f"phase at {corner}: {error}") from None
        slope, residuals = temperature_fit.fit_line(temperatures, phases)
        corrected = [phase - stored_curvature * (celsius - temperature_fit.REFERENCE_C) ** 2
                     for celsius, phase in zip(temperatures, phases)]
        corrected_slope, corrected_residuals = temperature_fit.fit_line(temperatures, corrected)
        fits.append(PhaseFit(corner, temperatures, phases,
                             [phase - residual for phase, residual in zip(phases, residuals)],
                             [residual / slope for residual in residuals],
                             [residual / corrected_slope for residual in corrected_residuals],
                             characteristic))
    return fits


@dataclasses.dataclass(frozen=True)
class TrimWord:
    index: int
    addresses: str
    holds: str
    value: str
    lsb: str
    count: str
    word: str


def trim_words_table(path):
    try:
        coefficients = trim_words.decode(path)
        values = contents.read(path)
    except contents.ContentsError as error:
        raise DatasheetError(str(error)) from None
    words = trim_words.words_of(values)
    table = []
    for index, field in enumerate(trim_words.FIELDS):
        stored = getattr(coefficients, field.attribute)
        table.append(TrimWord(index, f"{4 * index} to {4 * index + 3}", field.name,
                              f"{significant(stored, 6)} {field.unit}",
                              f"{trim_words.scale(field.lsb).replace('-', '−')} {field.unit}",
                              significant(trim_words.signed(words[index]), 6), f"0x{words[index]:04X}"))
    table.append(TrimWord(3, "12 to 15", "check word", "CRC-16/CCITT-FALSE of words 0 to 2", "", "",
                          f"0x{words[3]:04X}"))
    return table


# Plots

def plotting():
    # matplotlib is loaded only when a page is drawn, so that reading the sources stays quick
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def plot_phase(fits, path, description):
    pyplot = plotting()

    figure, axes = pyplot.subplots(3, 1, sharex=True, figsize=(6, 7), dpi=100)
    for fit, marker in zip(fits, "os^v"):
        slope = fit.characteristic.slope_deg_per_k * 1e3

        # The grid has no point at 27 C, so each corner is drawn against its fit there.
        at_reference = fit.line[0] + fit.characteristic.slope_deg_per_k * (
            temperature_fit.REFERENCE_C - fit.temperatures[0])
        marks = axes[0].plot(fit.temperatures, [phase - at_reference for phase in fit.phases], marker, markersize=3,
                             label=f"{fit.corner}, {slope:.2f} mdeg/K")
        axes[0].plot(fit.temperatures, [point - at_reference for point in fit.line], "--", linewidth=1,
                     color=marks[0].get_color())
        axes[1].plot(fit.temperatures, fit.error_k, f"{marker}-", markersize=3, linewidth=1, label=fit.corner)
        axes[2].plot(fit.temperatures, [error * 1e3 for error in fit.corrected_error_k], f"{marker}-", markersize=3,
                     linewidth=1, label=fit.corner)
    axes[0].set_ylabel("phase − fit at 27 C (deg)")
    axes[1].set_ylabel("error, first order (K)")
    axes[2].set_ylabel("error, corrected (mK)")
    axes[2].set_xlabel("temperature (C)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=8)
    figure.suptitle("Bridge phase at 500 kHz after extraction, with its first-order fits (CACE)", fontsize=10)
    save(figure, path, description)


def plot_supply(vdd_rows, corner_points, limit, path, description):
    pyplot = plotting()

    figure, axis = pyplot.subplots(figsize=(6, 3.5), dpi=100)
    axis.plot([row["vdd"] for row in vdd_rows], [row["idd_ua"] for row in vdd_rows], "o-", label="tt, 27 C")
    for corner, vdd, temperature, current in corner_points:
        axis.plot([vdd], [current], "s", label=f"{corner}, {temperature:g} C")
    axis.axhline(limit, linestyle="--", linewidth=1, color="black", label="limit")
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("supply current (µA)")
    axis.set_ylim(0, limit * 1.1)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.suptitle("Supply current of wien_bridge at 500 kHz (CACE)", fontsize=10)
    save(figure, path, description)


def plot_lag(tables, path, description):
    pyplot = plotting()

    figure, axis = pyplot.subplots(figsize=(6, 3.5), dpi=100)
    for vdd in sorted(tables):
        table = tables[vdd]
        axis.plot(table.temperatures, table.lags_mdeg, "o-", label=f"{vdd:.1f} V")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("drive lag (mdeg)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.suptitle("Lag of the drive behind the clocks at 500 kHz, tt", fontsize=10)
    save(figure, path, description)


def save(figure, path, description):
    pyplot = plotting()

    # The PNG names its generator in its own text chunks, and carries no date, so
    # that a rebuilt plot equals the committed one.
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": GENERATOR, "Description": description})
    pyplot.close(figure)


# The page

def gather(sources=Sources()):
    """Everything the page shows, read from the committed sources."""
    pending = read_pending(sources.path("pending"))
    blocks, runs = {}, []
    for block in BLOCKS:
        corners, rows = read_limits(sources.root / "signoff" / f"{block}.toml", sources.root)
        stored = f"{sources.values}/{block}.csv"
        line, values = read_values(sources.root / stored, corners)
        runs.append((stored, run_named(line, sources.root / stored)))
        blocks[block] = {"corners": corners, "rows": rows, "values": values, "stored": sources.root / stored,
                         "lines": spec_lines(block, list(corners), rows, values, pending),
                         "pins": symbol_pins(sources.root / "xschem" / f"{block}.sym")}

    stored = f"{sources.values}/{TIMING}.csv"
    timing_line, timing = read_timing(sources.root / stored, blocks["trim_rom"]["corners"])
    runs.append((stored, run_named(timing_line, sources.root / stored)))

    rom = blocks["trim_rom"]
    rom_corners = list(rom["corners"])
    cace, cace_name = read_cace(sources.path("cace"))
    bridge = blocks["wien_bridge"]
    corners = list(bridge["corners"])
    check_corners(cace, corners, sources.cace)
    try:
        curvature = temperature_fit.read_curvature(sources.path("curvature"))
    except temperature_fit.FitError as error:
        raise DatasheetError(str(error)) from None
    phase = pivot(cace["phase"], corners, "temperature", "phase_deg")
    try:
        lags = read_supply_lags(sources.path("lags"))
    except PhaseError as error:
        raise DatasheetError(str(error)) from None
    try:
        _, lef_pins = read_lef(sources.path("lef"))
    except LefError as error:
        raise DatasheetError(str(error)) from None

    return {
        "pending": pending, "blocks": blocks, "runs": runs, "cace_run": cace_name, "cace": cace,
        "corners": corners, "curvature": curvature, "phase": phase,
        "fits": phase_fits(phase, corners, curvature),
        "f0": pivot(cace["f0"], corners, "temperature", "f0_khz"),
        "lags": lags, "lag_temperatures": next(iter(lags.values())).temperatures, "lef_pins": lef_pins, "timing": timing,
        "stated_setup_ns": STATED_SETUP_NS, "stated_hold_ns": stated_hold_ns(sources.path("read_bench")),
        "trim_words": trim_words_table(sources.path("contents")),
        "trim_error": significant(single(bridge["values"], "trim_error", bridge["stored"]), 3),
        "rom_energy": {corner: values[0] for corner, values in
                       per_corner(rom["values"], "read_energy", rom_corners, 1, rom["stored"]).items()},

        # The leak bench prints the current with the clock stopped low first, and
        # then with it stopped high, and the stored run keeps that order.
        "rom_leakage": per_corner(rom["values"], "standby_leakage", rom_corners, 2, rom["stored"]),
        "contents_source": first_line(sources.path("contents")).lstrip("# "),
        "lag_source": first_line(sources.path("lags")).lstrip("# "),
    }


def row_values(values, row):
    return [value for value in values if value.row == row]


def single(values, row, path):
    """The one value of a row that runs at one corner."""
    found = row_values(values, row)
    if len(found) != 1:
        raise DatasheetError(f"{path}: row {row} has {len(found)} values, expected one")
    return found[0].value


def per_corner(values, row, corners, count, path):
    """Each corner's values of a row, in the order the bench printed them."""
    found = {corner: [value.value for value in row_values(values, row) if value.corner == corner]
             for corner in corners}
    for corner, numbers in found.items():
        if len(numbers) != count:
            raise DatasheetError(f"{path}: row {row} has {len(numbers)} values at {corner}, expected {count}")
    return found


def supply_limit(rows):
    for row in rows:
        if row.name == "supply_current":
            return row.maximum
    raise DatasheetError("wien_bridge has no supply_current row")


def render(output, sources=Sources()):
    """Writes the page and its plots into the folder output."""
    facts = gather(sources)
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    source = f"CACE run {facts['cace_run']}"

    bridge = facts["blocks"]["wien_bridge"]
    corners = bridge["corners"]
    points = [(corner, corners[corner]["vdd"], corners[corner]["temp"], current)
              for corner, current in zip(facts["corners"],
                                         by_corner(facts["cace"]["supply_current"], facts["corners"], "idd_ua"))]
    plots = {"phase": "wien_bridge_phase.png", "supply": "wien_bridge_supply.png", "lag": "wien_bridge_lag.png"}
    plot_phase(facts["fits"], output / plots["phase"], f"Generated by {GENERATOR} from {source}")
    plot_supply(facts["cace"]["supply_current_vdd"], points, supply_limit(bridge["rows"]), output / plots["supply"],
                f"Generated by {GENERATOR} from {source}")
    plot_lag(facts["lags"], output / plots["lag"], f"Generated by {GENERATOR} from {sources.lags}")

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    environment.filters["significant"] = significant
    environment.filters["fixed"] = fixed
    environment.filters["headings"] = lambda names, unit: " | ".join(f"{name} ({unit})" for name in names)
    environment.filters["join_unit"] = lambda value, unit: f"{value} {unit}"
    environment.filters["timing_of"] = lambda corner, timing, column: fixed(timing[corner][column], 2)
    environment.filters["sentence"] = lambda text: text if text.endswith(".") else f"{text}."
    environment.filters["cell"] = lambda text: text.replace("|", "\\|")
    page = environment.get_template("datasheet.md.j2").render(
        generator=GENERATOR, plots=plots, by_corner=by_corner, sources=sources, **facts)
    (output / PAGE).write_text(re.sub(r"\n{3,}", "\n\n", page))
    return output / PAGE


# Storing a run

def run_date(path):
    return datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc).date().isoformat()


def stored_line(source, command, version, step):
    return (f"# Copied by `make datasheet` ({GENERATOR} {step}) from {source}, "
            f"the run of `{command}` ({version}) on {run_date(source)}; do not edit")


def run_named(line, path):
    """The run that a stored table's first line names."""
    found = re.search(r"the run of (`[^`]+` \([^)]+\) on [0-9-]+)", line)
    if not found:
        raise DatasheetError(f"{path}: the first line {line!r} names no run")
    return found.group(1)


def store_values(run, command, version, output):
    """Copies the values.csv of a signoff run, after a first line that names the run."""
    source = Path(run) / "spec" / "values.csv"
    lines = read_text(source).splitlines()
    if not lines or lines[0].split(",") != VALUES_HEADING or len(lines) < 2:
        raise DatasheetError(f"{source} holds no table of values")
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join([stored_line(source, command, version, "store-values")] + lines) + "\n")


def store_timing(run, command, version, output):
    """The setup and hold times that the address_timing bench printed at each corner of a run."""
    folder = Path(run) / "spec" / "address_timing"
    corners = sorted(path.name for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not corners:
        raise DatasheetError(f"{folder} holds no corner of the address_timing bench")
    rows = []
    for corner in corners:
        log = folder / corner / "command.log"
        text = read_text(log)
        found = [re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE) for name in ("setup_ns", "hold_ns")]
        if any(len(values) != 1 for values in found):
            raise DatasheetError(f"{log} does not print setup_ns and hold_ns once each")
        rows.append([corner] + [str(number(values[0], log)) for values in found])
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    lines = [stored_line(folder, command, version, "store-timing"), ",".join(TIMING_HEADING)] + [",".join(row) for row in rows]
    Path(output).write_text("\n".join(lines) + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    page = commands.add_parser("render", help="write the page and its plots from the committed results")
    page.add_argument("output", type=Path, help="folder for the page and its plots")
    for name in ("store-values", "store-timing"):
        store = commands.add_parser(name, help="copy the figures of a signoff run for the datasheet")
        store.add_argument("run", type=Path, help="the run's folder under build/signoff")
        store.add_argument("run_command", help="the signoff command that made the run")
        store.add_argument("version", help="what signoff --version printed")
        store.add_argument("output", type=Path, help="CSV file to write")
    options = parser.parse_args(arguments)

    try:
        if options.command == "render":
            render(options.output)
        elif options.command == "store-values":
            store_values(options.run, options.run_command, options.version, options.output)
        else:
            store_timing(options.run, options.run_command, options.version, options.output)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
