"""The sensor phase: the bridge phase at f_drive less the lag of the drive.

The sweep gives the bridge phase of wien_core against an ideal drive, and the drive
bench gives the lag of DP - DN behind CKP - CKN on the whole block. A phase measured
against the clocks is their difference, because the drive lags. The trim words, the
Verilog-A model and the summed-phase row all take the sum from sensor_phase_deg.
"""

import bisect
import dataclasses
import math
import tomllib
from pathlib import Path

from cavlet.fundamental import WaveformError, phase_deg
from cavlet.spice import SpiceError, wrdata_table

DRIVE_HZ = 500e3
DRIVE_HEADING = ["time", "clock", "drive"]

# A span that misses a whole number of periods by more than this is refused
PERIOD_TOLERANCE = 1e-6


class PhaseError(Exception):
    """A lag table or a waveform from which no sensor phase can be formed."""


@dataclasses.dataclass(frozen=True)
class LagTable:
    """Drive lag in millidegrees at one or more temperatures, taken as straight between them."""

    temperatures: tuple
    lags_mdeg: tuple

    def __post_init__(self):
        temperatures, lags = tuple(map(float, self.temperatures)), tuple(map(float, self.lags_mdeg))
        if len(temperatures) != len(lags):
            raise PhaseError(f"lag table: {len(temperatures)} temperatures but {len(lags)} lags")
        if not temperatures:
            raise PhaseError("lag table: no temperatures")
        if not all(map(math.isfinite, temperatures + lags)):
            raise PhaseError("lag table: a temperature or lag is not a finite number")
        if any(later <= earlier for earlier, later in zip(temperatures, temperatures[1:])):
            raise PhaseError("lag table: the temperatures do not rise")
        object.__setattr__(self, "temperatures", temperatures)
        object.__setattr__(self, "lags_mdeg", lags)

    def at(self, celsius):
        """The lag at a temperature inside the table. Outside it there is no lag, not a guess."""
        low, high = self.temperatures[0], self.temperatures[-1]
        if not low - 1e-9 <= celsius <= high + 1e-9:
            raise PhaseError(f"lag table: {celsius:g} C is outside the table's {low:g} to {high:g} C")
        if len(self.temperatures) == 1:
            return self.lags_mdeg[0]
        index = min(max(bisect.bisect_left(self.temperatures, celsius), 1), len(self.temperatures) - 1)
        left, right = self.temperatures[index - 1], self.temperatures[index]
        share = (celsius - left) / (right - left)
        return self.lags_mdeg[index - 1] + share * (self.lags_mdeg[index] - self.lags_mdeg[index - 1])

    @property
    def drift_mdeg(self):
        if len(self.temperatures) < 2:
            raise PhaseError("lag table: a drift needs two temperatures")
        return self.lags_mdeg[-1] - self.lags_mdeg[0]


def sensor_phase_deg(bridge_phase_deg, celsius, lags):
    """Phase at f_drive of the output currents against the clocks, from its two parts."""
    return bridge_phase_deg - lags.at(celsius) / 1000


def whole_periods(times, frequency=DRIVE_HZ):
    """Start and number of periods of a run that keeps only whole periods."""
    span = (times[-1] - times[0]) * frequency
    periods = round(span)
    if periods < 1 or abs(span - periods) > PERIOD_TOLERANCE * max(periods, 1):
        raise PhaseError(f"the run spans {span:.6f} drive periods, not a whole number of them")
    return times[0], periods


def phase_of_run(times, signal, reference, frequency=DRIVE_HZ):
    """Phase in degrees of the signal's fundamental against the reference's, over the whole run."""
    try:
        start, periods = whole_periods(times, frequency)
        return phase_deg(times, signal, reference, frequency, start, periods)
    except WaveformError as error:
        raise PhaseError(str(error)) from None


def table_phase(path, heading):
    """Phase in degrees of a run's third column against its second, and its number of periods.

    The table is one that a deck writes with wrdata, time first, keeping whole periods only.
    """
    path = Path(path)
    if not path.is_file():
        raise PhaseError(f"{path}: no such file, so the deck wrote no run here")
    try:
        rows = wrdata_table(path.read_text(errors="replace"), heading, str(path))
    except SpiceError as error:
        raise PhaseError(str(error)) from None
    if len(rows) < 2:
        raise PhaseError(f"{path}: fewer than two time points")
    times, reference, signal = zip(*rows)
    try:
        return phase_of_run(times, signal, reference), whole_periods(times)[1]
    except PhaseError as error:
        raise PhaseError(f"{path}: {error}") from None


def sweep_points(text, source):
    """Temperatures and bridge phases of a table that the sweep deck writes, every point at f_drive."""
    try:
        rows = wrdata_table(text, ["frequency", "temp_c", "phase_deg"], source)
    except SpiceError as error:
        raise PhaseError(str(error)) from None
    for number, (frequency, celsius, _) in enumerate(rows, start=2):
        if not math.isclose(frequency, DRIVE_HZ, rel_tol=1e-9):
            raise PhaseError(f"{source} line {number}: the point at {celsius:g} C is at {frequency:g} Hz, "
                             f"not at {DRIVE_HZ:g} Hz")
    return [row[1] for row in rows], [row[2] for row in rows]


def drive_lag_mdeg(path):
    """Lag of the drive behind the clocks in one table that the drive deck writes."""
    phase, _ = table_phase(path, DRIVE_HEADING)
    return -1000 * phase


def drive_lags(folder, temperatures):
    """The lag table of one drive run, from its table at each temperature."""
    folder = Path(folder)
    return LagTable(tuple(temperatures),
                    tuple(drive_lag_mdeg(folder / f"drive_{celsius:g}.data") for celsius in temperatures))


def read_lag_table(path):
    """The lag table that benches/drive_fit.py --store keeps from a named drive run."""
    path = Path(path)
    if not path.is_file():
        raise PhaseError(f"{path}: no such file, so there is no stored drive lag "
                         f"(write it with benches/drive_fit.py --store and a drive run folder)")
    text = path.read_text(errors="replace")
    if not text.startswith("# Generated by benches/drive_fit.py --store from "):
        raise PhaseError(f"{path}: the first line does not name the drive run that made the table")
    try:
        stored = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise PhaseError(f"{path}: not readable as TOML ({error})") from None
    columns = []
    for key in ("temperatures_c", "lags_mdeg"):
        values = stored.get(key)
        if not isinstance(values, list) or not all(
                isinstance(value, (int, float)) and not isinstance(value, bool) for value in values):
            raise PhaseError(f"{path}: {key} is missing or not a list of numbers")
        columns.append(tuple(values))
    try:
        return LagTable(*columns)
    except PhaseError as error:
        raise PhaseError(f"{path}: {error}") from None


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_supply_lags(path):
    """Lag tables at the stored run's supply and at each supply of its [supply] table, by VDD."""
    lags = read_lag_table(path)
    stored = tomllib.loads(Path(path).read_text(errors="replace"))
    vdd = stored.get("vdd_v")
    supply = stored.get("supply")
    if not is_number(vdd) or not isinstance(supply, dict):
        raise PhaseError(f"{path}: the table needs vdd_v and a [supply] table of lags at other supplies")
    supplies, rows = supply.get("vdd_v"), supply.get("lags_mdeg")
    if not isinstance(supplies, list) or not isinstance(rows, list) or len(supplies) != len(rows):
        raise PhaseError(f"{path}: [supply] needs vdd_v and lags_mdeg, one row of lags for each supply")
    tables = {float(vdd): lags}
    for other, row in zip(supplies, rows):
        if not is_number(other) or not isinstance(row, list) or not all(map(is_number, row)):
            raise PhaseError(f"{path}: [supply] holds a supply or a row of lags that is not numbers")
        if float(other) in tables:
            raise PhaseError(f"{path}: the lags at {other:g} V are given twice")
        try:
            tables[float(other)] = LagTable(lags.temperatures, tuple(row))
        except PhaseError as error:
            raise PhaseError(f"{path}: at {other:g} V: {error}") from None
    return tables
