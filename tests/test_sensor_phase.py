import datetime
import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from cavlet import command_bench
from cavlet.fundamental import WaveformError, fundamental, phase_deg
from cavlet.sensor_phase import (LagTable, PhaseError, drive_lag_mdeg, drive_lags, phase_of_run, read_lag_table,
                                 read_supply_lags, sensor_phase_deg, table_phase, whole_periods)

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 500e3
PERIOD = 1 / FREQUENCY


def square(times, delay, edge=1e-9, high=1.0, low=-1.0):
    """A square wave whose rising edge starts at delay in each period, with straight edges."""
    phase = numpy.mod(numpy.asarray(times) - delay, PERIOD)
    rising = numpy.clip(phase / edge, 0, 1)
    falling = numpy.clip((phase - PERIOD / 2) / edge, 0, 1)
    return low + (high - low) * (rising - falling)


def uneven_times(periods, points=20000, seed=3):
    grid = numpy.linspace(0, periods * PERIOD, points)
    extra = numpy.random.default_rng(seed).uniform(0, periods * PERIOD, points // 4)
    return numpy.unique(numpy.concatenate((grid, extra)))


# fundamental

def test_cosine_gives_its_amplitude_and_phase():
    times = uneven_times(3)
    values = 2.5 * numpy.cos(2 * math.pi * FREQUENCY * times + 0.7) + 0.4
    found = fundamental(times, values, FREQUENCY, PERIOD, 2)
    assert abs(found - 2.5 * numpy.exp(0.7j)) < 1e-4


def test_square_wave_fundamental_is_four_over_pi():
    times = numpy.linspace(0, 2 * PERIOD, 400001)
    found = fundamental(times, square(times, 0, edge=1e-12), FREQUENCY, 0, 2)
    assert abs(found) == pytest.approx(4 / math.pi, rel=1e-5)


@pytest.mark.parametrize("delay", [600e-12, -600e-12])
def test_delay_gives_its_phase_with_its_sign(delay):
    times = numpy.linspace(0, 3 * PERIOD, 300001)
    found = phase_deg(times, square(times, delay), square(times, 0), FREQUENCY, PERIOD, 1)
    assert found == pytest.approx(-360 * FREQUENCY * delay, abs=1e-6)


def test_repeated_time_points_add_nothing():
    times = numpy.linspace(0, PERIOD, 1001)
    doubled = numpy.sort(numpy.concatenate((times, times[::100])))
    values = numpy.cos(2 * math.pi * FREQUENCY * doubled)
    assert fundamental(doubled, values, FREQUENCY, 0, 1) == pytest.approx(1, abs=1e-5)


@pytest.mark.parametrize("periods", [0, 1.5, True])
def test_window_of_no_whole_periods_fails(periods):
    times = numpy.linspace(0, 3 * PERIOD, 1001)
    with pytest.raises(WaveformError, match="whole number of periods"):
        fundamental(times, numpy.cos(2 * math.pi * FREQUENCY * times), FREQUENCY, 0, periods)


@pytest.mark.parametrize("start", [-0.01 * PERIOD, 1.01 * PERIOD])
def test_window_past_either_end_fails(start):
    times = numpy.linspace(0, 2 * PERIOD, 1001)
    with pytest.raises(WaveformError, match="not inside"):
        fundamental(times, numpy.cos(2 * math.pi * FREQUENCY * times), FREQUENCY, start, 1)


@pytest.mark.parametrize("times, values, message", [
    ([0, 2e-6, 1e-6], [0, 1, 0], "do not rise"),
    ([0, 1e-6, 2e-6], [0, math.nan, 0], "not a finite number"),
    ([0, 1e-6, 2e-6], [0, 1], "3 times but 2 values"),
    ([0], [1], "fewer than two points"),
])
def test_garbled_waveform_fails(times, values, message):
    with pytest.raises(WaveformError, match=message):
        fundamental(times, values, FREQUENCY, 0, 1)


def test_flat_reference_has_no_phase():
    times = numpy.linspace(0, PERIOD, 1001)
    with pytest.raises(WaveformError, match="reference: no fundamental"):
        phase_deg(times, square(times, 0), numpy.full(times.shape, 3.3), FREQUENCY, 0, 1)


# lag table and sum

def test_table_gives_its_points_and_straight_lines_between():
    table = LagTable((-40, 27, 85), (108.0, 118.0, 130.0))
    assert table.at(-40) == pytest.approx(108)
    assert table.at(85) == pytest.approx(130)
    assert table.at(0) == pytest.approx(108 + 10 * 40 / 67)
    assert table.at(56) == pytest.approx(118 + 12 * 29 / 58)


@pytest.mark.parametrize("celsius", [-40.01, 85.01])
def test_table_refuses_just_past_either_end(celsius):
    with pytest.raises(PhaseError, match="outside the table"):
        LagTable((-40, 27, 85), (108.0, 118.0, 130.0)).at(celsius)


@pytest.mark.parametrize("lags, drift", [((100.0, 120.0), 20.0), ((120.0, 100.0), -20.0)])
def test_drift_keeps_its_sign(lags, drift):
    assert LagTable((-40, 85), lags).drift_mdeg == pytest.approx(drift)


@pytest.mark.parametrize("temperatures, lags, message", [
    ((85, -40), (1.0, 2.0), "do not rise"),
    ((27, 27), (1.0, 2.0), "do not rise"),
    ((-40, 85), (1.0,), "2 temperatures but 1 lags"),
    ((), (), "no temperatures"),
    ((-40, 85), (1.0, math.inf), "not a finite number"),
])
def test_garbled_table_fails(temperatures, lags, message):
    with pytest.raises(PhaseError, match=message):
        LagTable(temperatures, lags)


def test_one_point_table_gives_its_lag_there_only():
    table = LagTable((27,), (120.0,))
    assert table.at(27) == pytest.approx(120)
    for celsius in (26.99, 27.01):
        with pytest.raises(PhaseError, match="outside the table"):
            table.at(celsius)


def test_one_point_table_has_no_drift():
    with pytest.raises(PhaseError, match="needs two temperatures"):
        LagTable((27,), (120.0,)).drift_mdeg


def test_lag_lowers_the_sensor_phase():
    table = LagTable((-40, 85), (100.0, 100.0))
    assert sensor_phase_deg(0.25, 27, table) == pytest.approx(0.15)


def test_sensor_phase_takes_the_lag_at_its_own_temperature():
    table = LagTable((-40, 27, 85), (90.0, 100.0, 110.0))
    assert sensor_phase_deg(0.0, -40, table) == pytest.approx(-0.09)
    assert sensor_phase_deg(0.0, 85, table) == pytest.approx(-0.11)


@pytest.mark.parametrize("span, periods", [(2 * PERIOD, 2), (6 * PERIOD * (1 + 5e-7), 6)])
def test_whole_periods_are_counted(span, periods):
    assert whole_periods([1e-6, 1e-6 + span]) == (1e-6, periods)


@pytest.mark.parametrize("span", [2 * PERIOD * (1 + 3e-6), 0.4 * PERIOD])
def test_part_periods_fail(span):
    with pytest.raises(PhaseError, match="not a whole number"):
        whole_periods([0, span])


def test_run_phase_uses_the_whole_run():
    times = numpy.linspace(2 * PERIOD, 4 * PERIOD, 200001)
    assert phase_of_run(times, square(times, 1e-9), square(times, 0)) == pytest.approx(-0.18, abs=1e-7)


# drive tables and the drive bench's post script

def write_drive(path, delay, periods=1, heading="time clock drive"):
    times = numpy.linspace(PERIOD, (1 + periods) * PERIOD, 20001)
    rows = zip(times, square(times, 0, high=3.3, low=-3.3), square(times, delay, high=3.3, low=-3.3))
    path.write_text(f" {heading}\n" + "".join(f" {t:.12e} {c:.12e} {d:.12e}\n" for t, c, d in rows))


def test_drive_table_gives_its_lag(tmp_path):
    write_drive(tmp_path / "drive_27.data", 600e-12)
    assert drive_lag_mdeg(tmp_path / "drive_27.data") == pytest.approx(108.0, abs=1e-3)


def test_table_gives_its_phase_and_period_count(tmp_path):
    write_drive(tmp_path / "run.data", 600e-12, periods=2)
    phase, periods = table_phase(tmp_path / "run.data", ["time", "clock", "drive"])
    assert phase == pytest.approx(-0.108, abs=1e-6)
    assert periods == 2


@pytest.mark.parametrize("text, message", [
    (" time clock\n 0 1\n", "no heading"),
    (" time clock drive\n 0 1 2\n 1e-6 x 2\n", "line 3"),
    (" time clock drive\n 0 1 2\n", "fewer than two"),
])
def test_garbled_drive_table_fails(tmp_path, text, message):
    (tmp_path / "drive_27.data").write_text(text)
    with pytest.raises(PhaseError, match=message):
        drive_lag_mdeg(tmp_path / "drive_27.data")


def test_drive_run_of_part_periods_fails(tmp_path):
    path = tmp_path / "drive_27.data"
    write_drive(path, 600e-12)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-100]) + "\n")
    with pytest.raises(PhaseError, match="not a whole number"):
        drive_lag_mdeg(path)


def test_missing_temperature_fails(tmp_path):
    for celsius in (-40, 85):
        write_drive(tmp_path / f"drive_{celsius}.data", 600e-12)
    with pytest.raises(PhaseError, match="drive_27.data: no such file"):
        drive_lags(tmp_path, (-40, 27, 85))


def run_drive_fit(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "benches/drive_fit.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_drive_post_prints_each_lag_and_the_drift(tmp_path):
    for celsius, delay in ((-40, 500e-12), (27, 600e-12), (85, 700e-12)):
        write_drive(tmp_path / f"drive_{celsius}.data", delay)
    done = run_drive_fit(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = [line.split("=") for line in done.stdout.splitlines() if "=" in line]
    assert [name.strip() for name, _ in printed] == ["lag_mdeg", "lag_mdeg", "lag_mdeg", "drift_mdeg"]
    assert [float(value) for _, value in printed] == pytest.approx([90.0, 108.0, 126.0, 36.0], abs=1e-3)


def test_drive_post_without_its_tables_fails(tmp_path):
    done = run_drive_fit(tmp_path)
    assert done.returncode != 0
    assert "lag_mdeg" not in done.stdout
    assert "no such file" in done.stderr


# stored lag table

specification = importlib.util.spec_from_file_location("drive_fit", ROOT / "benches" / "drive_fit.py")
drive_fit = importlib.util.module_from_spec(specification)
specification.loader.exec_module(drive_fit)


# Drive delays at -40, 27 and 85 C, the lower supply the slower
SUPPLY_DELAYS = {3.0: (560e-12, 660e-12, 760e-12), 3.3: (500e-12, 600e-12, 700e-12), 3.6: (460e-12, 560e-12, 660e-12)}
SUPPLY_LAGS = {3.0: [100.8, 118.8, 136.8], 3.3: [90.0, 108.0, 126.0], 3.6: [82.8, 100.8, 118.8]}


def typical_drive_run(folder, title="* run at tt, 3.3 V, 27 C", delays=SUPPLY_DELAYS[3.3]):
    folder.mkdir(parents=True, exist_ok=True)
    if title is not None:
        (folder / "run.sp").write_text(f"{title}\n.end\n")
    for celsius, delay in zip((-40, 27, 85), delays):
        write_drive(folder / f"drive_{celsius}.data", delay)
    return folder


def supply_runs(tmp_path):
    return [typical_drive_run(tmp_path / f"tt_vdd_{vdd}", f"* run at tt, {vdd} V, 27 C", delays)
            for vdd, delays in SUPPLY_DELAYS.items()]


def store(folders, path):
    return drive_fit.store(folders, path, "signoff 1.6c", datetime.date(2026, 1, 2))


def test_store_keeps_the_lags_of_typical_runs_at_each_supply(tmp_path):
    path = tmp_path / "lag.toml"
    stored = store(supply_runs(tmp_path), path)

    first = path.read_text().splitlines()[0]
    assert first.startswith("# Generated by benches/drive_fit.py --store from ")
    assert first.endswith(f"`{drive_fit.STORE_COMMAND}` (signoff 1.6c) on 2026-01-02.")
    assert all(f"tt_vdd_{vdd}" in first for vdd in (3.0, 3.3, 3.6))
    table = read_lag_table(path)
    assert table.temperatures == (-40, 27, 85)
    assert list(table.lags_mdeg) == pytest.approx(SUPPLY_LAGS[3.3], abs=1e-3)
    tables = read_supply_lags(path)
    assert tables == stored
    assert sorted(tables) == [3.0, 3.3, 3.6]
    for vdd, lags in tables.items():
        assert lags.temperatures == (-40, 27, 85)
        assert list(lags.lags_mdeg) == pytest.approx(SUPPLY_LAGS[vdd], abs=1e-3), vdd


def test_store_takes_the_runs_in_any_order(tmp_path):
    folders = supply_runs(tmp_path)
    forward, backward = tmp_path / "forward.toml", tmp_path / "backward.toml"
    store(folders, forward)
    store(list(reversed(folders)), backward)
    assert read_supply_lags(forward) == read_supply_lags(backward)
    assert forward.read_text().splitlines()[1:] == backward.read_text().splitlines()[1:]


@pytest.mark.parametrize("titles, message", [
    (["* run at tt, 3.0 V, 27 C", "* run at tt, 3.3 V, 27 C", "* run at ff, 3.6 V, -40 C, res bcs, cap bcs"],
     "a run at ff"),
    (["* run at ss, 3.3 V, 85 C"], "a run at ss"),
    (["* run at tt, 3.0 V, 27 C", None], "run.sp: no such file"),
    (["* run at tt, 27 C"], "names no supply"),
    (["* run at tt, 3.3 V, 27 C", "* run at tt, 3.3 V, 27 C"], "a second run at 3.3 V"),
    (["* run at tt, 3.0 V, 27 C", "* run at tt, 3.6 V, 27 C", "* run at tt, 3.0 V, 27 C"], "a second run at 3 V"),
    (["* run at tt, 3.0 V, 27 C", "* run at tt, 3.6 V, 27 C"], "no run at 3.3 V"),
    (["* run at tt, 3.31 V, 27 C"], "no run at 3.3 V"),
    ([], "no run at 3.3 V"),
])
def test_store_takes_only_typical_runs_one_at_each_supply(tmp_path, titles, message):
    folders = [typical_drive_run(tmp_path / f"run_{number}", title) for number, title in enumerate(titles)]
    path = tmp_path / "lag.toml"
    with pytest.raises(command_bench.BenchError, match=message):
        store(folders, path)
    assert not path.exists()


def test_store_of_a_run_without_its_tables_fails(tmp_path):
    folders = supply_runs(tmp_path)
    (folders[2] / "drive_85.data").unlink()
    path = tmp_path / "lag.toml"
    with pytest.raises(PhaseError, match="drive_85.data: no such file"):
        store(folders, path)
    assert not path.exists()


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("temperatures_c = [27]\nlags_mdeg = [120]\n", "does not name the drive run"),
    ("# Generated by benches/drive_fit.py --store from x.\ntemperatures_c = [27\n", "not readable as TOML"),
    ("# Generated by benches/drive_fit.py --store from x.\ntemperatures_c = [27]\n", "lags_mdeg is missing"),
    ("# Generated by benches/drive_fit.py --store from x.\ntemperatures_c = [27, 85]\nlags_mdeg = [120]\n",
     "2 temperatures but 1 lags"),
    ("# Generated by benches/drive_fit.py --store from x.\ntemperatures_c = [85, 27]\nlags_mdeg = [1, 2]\n",
     "do not rise"),
])
def test_bad_lag_table_fails(tmp_path, text, message):
    path = tmp_path / "lag.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(PhaseError, match=message):
        read_lag_table(path)


STORED = "# Generated by benches/drive_fit.py --store from x.\n"
TYPICAL = "vdd_v = 3.3\ntemperatures_c = [-40, 27, 85]\nlags_mdeg = [90, 108, 126]\n"
SUPPLY = "[supply]\nvdd_v = [3.0, 3.6]\nlags_mdeg = [[100, 118, 136], [83, 101, 119]]\n"


def test_supply_lags_are_read_by_supply(tmp_path):
    path = tmp_path / "lag.toml"
    path.write_text(STORED + TYPICAL + SUPPLY)
    tables = read_supply_lags(path)
    assert tables == {3.0: LagTable((-40, 27, 85), (100, 118, 136)), 3.3: LagTable((-40, 27, 85), (90, 108, 126)),
                      3.6: LagTable((-40, 27, 85), (83, 101, 119))}


@pytest.mark.parametrize("text, message", [
    (STORED + TYPICAL.replace("vdd_v = 3.3\n", "") + SUPPLY, r"needs vdd_v and a \[supply\] table"),
    (STORED + TYPICAL.replace("vdd_v = 3.3", "vdd_v = true") + SUPPLY, r"needs vdd_v and a \[supply\] table"),
    (STORED + TYPICAL.replace("vdd_v = 3.3", 'vdd_v = "3.3"') + SUPPLY, r"needs vdd_v and a \[supply\] table"),
    (STORED + TYPICAL, r"needs vdd_v and a \[supply\] table"),
    (STORED + TYPICAL + "supply = [3.0, 3.6]\n", r"needs vdd_v and a \[supply\] table"),
    (STORED + TYPICAL + "[supply]\nvdd_v = [3.0, 3.6]\n", r"\[supply\] needs vdd_v and lags_mdeg"),
    (STORED + TYPICAL + "[supply]\nlags_mdeg = [[100, 118, 136]]\n", r"\[supply\] needs vdd_v and lags_mdeg"),
    (STORED + TYPICAL + SUPPLY.replace("[3.0, 3.6]", "[3.0]"), r"\[supply\] needs vdd_v and lags_mdeg"),
    (STORED + TYPICAL + SUPPLY.replace("[83, 101, 119]", "[83, 101]"),
     "at 3.6 V: lag table: 3 temperatures but 2 lags"),
    (STORED + TYPICAL + SUPPLY.replace("[100, 118, 136]", "[100, 118, 136, 150]"),
     "at 3 V: lag table: 3 temperatures but 4 lags"),
    (STORED + TYPICAL + SUPPLY.replace("[83, 101, 119]", "[83, nan, 119]"), "not numbers"),
    (STORED + TYPICAL + SUPPLY.replace("[83, 101, 119]", '[83, "101", 119]'), "not numbers"),
    (STORED + TYPICAL + SUPPLY.replace("[83, 101, 119]", "83"), "not numbers"),
    (STORED + TYPICAL + SUPPLY.replace("[3.0, 3.6]", '[3.0, "3.6"]'), "not numbers"),
    (STORED + TYPICAL + SUPPLY.replace("[3.0, 3.6]", "[3.6, 3.6]"), "the lags at 3.6 V are given twice"),
    (STORED + TYPICAL + SUPPLY.replace("[3.0, 3.6]", "[3.0, 3.3]"), "the lags at 3.3 V are given twice"),
    (STORED + TYPICAL + SUPPLY.replace("[3.0, 3.6]", "[3.0, nan]"), "not numbers"),
    (STORED + TYPICAL.replace("vdd_v = 3.3", "vdd_v = nan") + SUPPLY, r"needs vdd_v and a \[supply\] table"),
    (STORED + TYPICAL.replace("temperatures_c", "temperature_c") + SUPPLY, "temperatures_c is missing"),
    (None, "no such file"),
])
def test_bad_supply_lags_fail(tmp_path, text, message):
    path = tmp_path / "lag.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(PhaseError, match=message):
        read_supply_lags(path)


def test_committed_lag_table_names_a_typical_drive_run():
    path = ROOT / "benches" / "drive_lag.toml"
    first = path.read_text().splitlines()[0]
    assert f"`{drive_fit.STORE_COMMAND}`" in first
    assert read_lag_table(path).temperatures == (-40, 27, 85)
    tables = read_supply_lags(path)
    assert sorted(tables) == [3.0, 3.3, 3.6]
    assert tables[3.3] == read_lag_table(path)
    assert all(table.temperatures == (-40, 27, 85) for table in tables.values())
