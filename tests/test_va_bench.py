import ast
import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from cavlet import command_bench
from cavlet.sensor_phase import LagTable, PhaseError, read_lag_table
from test_sensor_phase import PERIOD, square

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
VA_BENCH = BENCHES / "va.py"
VA_AC_BENCH = BENCHES / "va_ac.py"


def load(name, path):
    specification = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


va = load("va_bench", VA_BENCH)
va_ac = load("va_ac_bench", VA_AC_BENCH)

FLAT = """.subckt wien_bridge CKP CKN OUTP OUTN VDD VSS
R1 xcore_xp xcore_xp__label1 2.5
.ends
.subckt wien_core DP DN OUTP OUTN VSS
.ends
"""
HIERARCHICAL = """.subckt wien_bridge CKP CKN OUTP OUTN VDD VSS
xcore DP DN OUTP OUTN VSS wien_core
.ends
.subckt wien_core DP DN OUTP OUTN VSS
R1 DP XP 32k
.ends
"""


def template(tmp_path, text):
    path = tmp_path / "template.sp"
    path.write_text(text)
    return path


# decks

def test_inner_probe_takes_the_flat_name(tmp_path):
    path = template(tmp_path, "* t\n.ic v(xdut.xcore.xp) = 1\nlet x = v(xdut.dp)\n.end\n")
    text = va.deck_text(path, "h.spice", "c.spice", FLAT)
    assert "v(xdut.xcore_xp) = 1" in text
    assert "v(xdut.dp)" in text


def test_inner_probe_stays_in_a_hierarchical_netlist(tmp_path):
    path = template(tmp_path, "* t\n.ic v(xdut.xcore.xp) = 1\n.end\n")
    assert "v(xdut.xcore.xp) = 1" in va.deck_text(path, "h.spice", "c.spice", HIERARCHICAL)


def test_deck_gets_header_and_netlist_after_its_title(tmp_path):
    path = template(tmp_path, "* title\nr1 a 0 1k\n.end\n")
    lines = va.deck_text(path, "h.spice", "c.spice", FLAT).splitlines()
    assert lines == ["* title", '.include "h.spice"', '.include "c.spice"', "r1 a 0 1k", ".end"]


def test_included_file_is_read_in(tmp_path):
    (tmp_path / "stimulus.sp").write_text("* stimulus\n.ic v(xdut.xcore.xp) = 1\n")
    path = template(tmp_path, "* t\n.include stimulus.sp\nr1 a 0 1k\n.end\n")
    lines = va.deck_text(path, "h.spice", "c.spice", FLAT).splitlines()
    assert lines[3:6] == ["* stimulus", ".ic v(xdut.xcore_xp) = 1", "r1 a 0 1k"]


def test_missing_included_file_fails(tmp_path):
    path = template(tmp_path, "* t\n.include stimulus.sp\n.end\n")
    with pytest.raises(va.BenchError, match="the included stimulus.sp is not beside it"):
        va.deck_text(path, "h.spice", "c.spice", FLAT)


def test_deck_without_title_fails(tmp_path):
    with pytest.raises(va.BenchError, match="no title line"):
        va.deck_text(template(tmp_path, "r1 a 0 1k\n"), "h.spice", "c.spice", FLAT)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(va.BenchError, match="no such file"):
        va.deck_text(tmp_path / "missing.sp", "h.spice", "c.spice", FLAT)


@pytest.mark.parametrize("deck", ["sweep.sp", "drive.sp", "va.sp"])
def test_deck_runs_at_the_given_temperatures(deck):
    text = va.loop_over((BENCHES / deck).read_text(), [-40], deck)
    assert re.findall(r"(?m)^\s*foreach celsius .*$", text) == ["foreach celsius -40"]
    text = va.loop_over((BENCHES / deck).read_text(), [85, -40], deck)
    assert re.findall(r"(?m)^\s*foreach celsius .*$", text) == ["foreach celsius 85 -40"]


@pytest.mark.parametrize("text", ["* sweep\nac lin 1 500k 500k\n",
                                  "* two\nforeach celsius 27\nend\nforeach celsius 85\nend\n"])
def test_deck_without_its_one_loop_fails(text):
    with pytest.raises(va.BenchError, match="no single 'foreach celsius' loop"):
        va.loop_over(text, [27], "sweep.sp")


def test_transient_deck_writes_each_temperature_with_both_currents():
    text = (BENCHES / "va.sp").read_text()
    loop = text.split("foreach celsius", 1)[1].split("\nend\n", 1)[0]
    assert re.findall(r"(?m)^\s*wrdata (\S+) (.*)$", loop) == [("va_{$celsius}.data", "clock block model")]
    assert va.TEMPERATURES == (-40, 27, 85)


def test_cut_deck_holds_the_stimulus_and_one_temperature(tmp_path):
    deck = va.cut_deck(tmp_path, va.TRANSIENT_DECK, "h.spice", "c.spice", FLAT, [27])
    text = deck.read_text()
    assert deck == tmp_path / "va.sp"
    assert "foreach celsius 27\n" in text
    assert "v(xdut.xcore_xp)" in text
    assert ".include" not in text.replace('.include "h.spice"', "").replace('.include "c.spice"', "")


@pytest.mark.parametrize("header, message", [
    (".temp 85\n", "SIGNOFF_TEMP is 27"),
    (".temp 27\n.temp 27\n", "found 2"),
    ("* no temperature\n", "found 0"),
    (".temp warm\n", "is not a number"),
])
def test_header_of_another_temperature_fails(tmp_path, header, message):
    path = tmp_path / "header.spice"
    path.write_text(header)
    with pytest.raises(command_bench.BenchError, match=message):
        command_bench.check_temperature(path, 27.0)


# bridge phases of the sweep deck

def sweep_text(points, frequency=500e3):
    return " frequency temp_c phase_deg\n" + "".join(f" {frequency:.9e} {celsius} {phase}\n"
                                                      for celsius, phase in points)


def test_bridge_phases_come_in_the_bench_order():
    text = sweep_text([(-40, 0.28), (27, -0.05), (85, -0.51)])
    assert va.bridge_phases(text) == pytest.approx([0.28, -0.05, -0.51])


@pytest.mark.parametrize("points", [
    [(-40, 0.28), (85, -0.51)],
    [(-40, 0.28), (27, -0.05), (85, -0.51), (85, -0.51)],
    [(-40, 0.28), (0, 0.1), (27, -0.05), (85, -0.51)],
    [(85, -0.51), (27, -0.05), (-40, 0.28)],
    [(27, -0.05), (27, -0.05), (27, -0.05)],
    [],
])
def test_bridge_phases_at_other_temperatures_fail(points):
    with pytest.raises(va.BenchError, match="expected -40, 27, 85 C"):
        va.bridge_phases(sweep_text(points))


@pytest.mark.parametrize("frequency", [400e3, 500e3 * (1 + 2e-9)])
def test_bridge_phase_off_f_drive_fails(frequency):
    with pytest.raises(PhaseError, match="not at 500000 Hz"):
        va.bridge_phases(sweep_text([(-40, 0.28), (27, -0.05), (85, -0.51)], frequency))


def test_garbled_sweep_table_fails():
    with pytest.raises(PhaseError, match="no heading"):
        va.bridge_phases(" frequency phase_deg\n 5e5 0.1\n")


# transient phases

def write_transient(path, block_delay, model_delay, periods=2, heading="time clock block model"):
    times = numpy.linspace(PERIOD, (1 + periods) * PERIOD, 20001)
    columns = (times, square(times, 0, high=3.3, low=-3.3), square(times, block_delay, high=2e-4, low=-2e-4),
               square(times, model_delay, high=2e-4, low=-2e-4))
    path.write_text(f" {heading}\n" + "".join(" ".join(f"{value:.12e}" for value in row) + "\n"
                                              for row in zip(*columns)))
    return path


@pytest.mark.parametrize("block_delay, model_delay", [(600e-12, 650e-12), (650e-12, 600e-12)])
def test_transient_gives_the_phase_of_each_current(tmp_path, block_delay, model_delay):
    path = write_transient(tmp_path / "va_27.data", block_delay, model_delay)
    block, model = va.transient_phases(path)
    assert block == pytest.approx(-360 * 500e3 * block_delay, abs=1e-6)
    assert model == pytest.approx(-360 * 500e3 * model_delay, abs=1e-6)


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    (" time clock block\n 0 1 2\n", "no heading"),
    (" time clock block model\n 0 1 2 3\n 1e-6 x 2 3\n", "line 3"),
    (" time clock block model\n", "holds no rows"),
])
def test_garbled_transient_table_fails(tmp_path, text, message):
    path = tmp_path / "va_27.data"
    if text is not None:
        path.write_text(text)
    with pytest.raises(va.BenchError, match=message):
        va.transient_phases(path)


def test_transient_of_part_periods_fails(tmp_path):
    path = write_transient(tmp_path / "va_27.data", 600e-12, 650e-12)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-100]) + "\n")
    with pytest.raises(va.BenchError, match="va_27.data: .*not a whole number"):
        va.transient_phases(path)


def test_flat_model_current_fails(tmp_path):
    path = write_transient(tmp_path / "va_27.data", 600e-12, 650e-12)
    rows = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(row[:3] + ["1e-4"]) if number else " ".join(row)
                              for number, row in enumerate(rows)) + "\n")
    with pytest.raises(va.BenchError, match="no fundamental"):
        va.transient_phases(path)


# span

@pytest.mark.parametrize("phases, expected", [
    ([0.1, 0.9], 0.8),
    ([0.9, 0.1], 0.8),
    ([-0.4, 0.3, 0.1], 0.7),
    ([0.1, 0.3, -0.4], 0.7),
    ([0.2, 0.2], 0.0),
])
def test_span_is_greatest_less_least(phases, expected):
    assert va.span(phases) == pytest.approx(expected)


@pytest.mark.parametrize("phases", [[], [0.4]])
def test_span_of_fewer_than_two_fails(phases):
    with pytest.raises(va.BenchError, match="needs two phases or more"):
        va.span(phases)


# the va command

def run(bench, environment):
    return subprocess.run([sys.executable, str(bench.relative_to(ROOT))], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def without_signoff():
    return {name: value for name, value in os.environ.items()
            if not name.startswith("SIGNOFF_") and name != "SPICE_USERINIT_DIR"}


def signoff_files(tmp_path, cells):
    (tmp_path / "header.spice").write_text(".temp 27\n")
    (tmp_path / "cells.spice").write_text(cells)
    return dict(without_signoff(), SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_VDD="3.3", SIGNOFF_TEMP="27")


def printed_figures(text):
    return re.findall(r"(?m)^\w+ = ", text)


@pytest.mark.parametrize("bench", [VA_BENCH, VA_AC_BENCH])
def test_bench_without_signoff_variables_fails(bench):
    done = run(bench, without_signoff())
    assert done.returncode != 0
    assert not printed_figures(done.stdout)
    assert "SIGNOFF_DIR" in done.stderr


@pytest.mark.parametrize("bench", [VA_BENCH, VA_AC_BENCH])
def test_netlist_without_the_core_fails(tmp_path, bench):
    done = run(bench, signoff_files(tmp_path, ".subckt wien_bridge CKP CKN OUTP OUTN VDD VSS\n.ends\n"))
    assert done.returncode != 0
    assert not printed_figures(done.stdout)
    assert "no .subckt wien_core" in done.stderr


@pytest.mark.parametrize("bench", [VA_BENCH, VA_AC_BENCH])
def test_bench_without_signoff_model_line_fails(tmp_path, bench):
    done = run(bench, signoff_files(tmp_path, HIERARCHICAL))
    assert done.returncode != 0
    assert not printed_figures(done.stdout)
    assert "SPICE_USERINIT_DIR not set" in done.stderr


@pytest.mark.parametrize("bench", [VA_BENCH, VA_AC_BENCH])
def test_bench_uses_the_standard_library_and_cavlet_only(bench):
    tree = ast.parse(bench.read_text())
    imported = {alias.name.split(".")[0] for node in ast.walk(tree) if isinstance(node, ast.Import)
                for alias in node.names}
    imported |= {node.module.split(".")[0] for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)}
    assert imported <= sys.stdlib_module_names | {"cavlet"}


# errors of the va_ac bench

SLOPED = LagTable((-40, 85), (90.0, 115.0))


def ac_rows(bridge_mdeg, sweep_mdeg, temperatures=va_ac.TEMPERATURES, frequency=500e3):
    """Rows of (frequency, temperature, block, core, model) with the block's phase falling 6.3 mdeg/K."""
    rows = []
    for celsius in temperatures:
        block = 0.28 - 0.0063 * (celsius + 40)
        sensor = block - SLOPED.at(celsius) / 1000
        rows.append((frequency, celsius, block, block + bridge_mdeg / 1000, sensor + sweep_mdeg / 1000))
    return rows


@pytest.mark.parametrize("bridge_mdeg, sweep_mdeg", [(0.2, 3.0), (-0.2, -3.0), (0.4, -1.5)])
def test_errors_are_model_less_extracted(bridge_mdeg, sweep_mdeg):
    found = va_ac.errors(ac_rows(bridge_mdeg, sweep_mdeg), SLOPED)
    assert [celsius for celsius, _, _ in found] == list(va_ac.TEMPERATURES)
    for _, bridge, sweep in found:
        assert bridge == pytest.approx(bridge_mdeg, abs=1e-9)
        assert sweep == pytest.approx(sweep_mdeg, abs=1e-9)


def test_sweep_error_takes_the_lag_at_its_own_temperature():
    rows = [(500e3, celsius, 0.3, 0.3, 0.2) for celsius in va_ac.TEMPERATURES]
    found = dict((celsius, sweep) for celsius, _, sweep in va_ac.errors(rows, SLOPED))
    assert found[-40] == pytest.approx(-10.0)
    assert found[85] == pytest.approx(15.0)


@pytest.mark.parametrize("temperatures", [
    va_ac.TEMPERATURES[:-1],
    va_ac.TEMPERATURES[:8] + (45,) + va_ac.TEMPERATURES[8:],
    va_ac.TEMPERATURES + (85,),
    tuple(reversed(va_ac.TEMPERATURES)),
    (27,) * len(va_ac.TEMPERATURES),
    (),
])
def test_errors_on_another_grid_fail(temperatures):
    with pytest.raises(va_ac.BenchError, match="expected the sweep's 14 temperatures"):
        va_ac.errors(ac_rows(0.2, 3.0, tuple(temperatures)), SLOPED)


@pytest.mark.parametrize("frequency", [400e3, 500e3 * (1 + 2e-9), 500e3 * (1 - 2e-9)])
def test_errors_off_f_drive_fail(frequency):
    with pytest.raises(va_ac.BenchError, match="not at 500000 Hz"):
        va_ac.errors(ac_rows(0.2, 3.0, frequency=frequency), SLOPED)


def test_errors_just_inside_f_drive_pass():
    assert len(va_ac.errors(ac_rows(0.2, 3.0, frequency=500e3 * (1 + 5e-10)), SLOPED)) == 14


@pytest.mark.parametrize("column, value", [(2, math.nan), (3, math.inf), (4, -math.inf), (4, math.nan)])
def test_errors_of_a_phase_that_is_no_number_fail(column, value):
    rows = ac_rows(0.2, 3.0)
    rows[5] = rows[5][:column] + (value,) + rows[5][column + 1:]
    with pytest.raises(va_ac.BenchError, match="at 10 C is not a finite number"):
        va_ac.errors(rows, SLOPED)


def test_errors_past_the_lag_table_fail():
    with pytest.raises(PhaseError, match="outside the table"):
        va_ac.errors(ac_rows(0.2, 3.0), LagTable((-40, 80), (90.0, 115.0)))


def test_supply_lags_at_the_typical_supply_are_the_stored_ones():
    assert va_ac.supply_lags(3.3) == read_lag_table(va_ac.LAG_TABLE)


@pytest.mark.parametrize("vdd", [3.0, 3.6])
def test_supply_lags_at_the_other_supplies_are_found(vdd):
    table = va_ac.supply_lags(vdd)
    assert table.temperatures == (-40, 27, 85)
    assert table != va_ac.supply_lags(3.3)


@pytest.mark.parametrize("vdd", [3.45, 3.3 + 1e-6, 1.2])
def test_supply_lags_at_a_supply_not_in_the_table_fail(vdd):
    with pytest.raises(va_ac.BenchError, match="drive_lag.toml: no lags at"):
        va_ac.supply_lags(vdd)


def test_supply_lags_without_the_table_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(va_ac, "LAG_TABLE", tmp_path / "drive_lag.toml")
    with pytest.raises(PhaseError, match="no such file"):
        va_ac.supply_lags(3.3)


# the model line of signoff's .spiceinit

@pytest.fixture
def compiled(tmp_path):
    path = tmp_path / "build" / "wien_bridge.osdi"
    path.parent.mkdir()
    path.write_bytes(b"\x7fELF")
    return path


def signoff_init(tmp_path, lines):
    folder = tmp_path / "signoff"
    folder.mkdir()
    (folder / ".spiceinit").write_text("".join(f"{line}\n" for line in lines))
    return {"SPICE_USERINIT_DIR": str(folder)}


def test_osdi_without_signoff_folder_fails():
    with pytest.raises(command_bench.BenchError, match="SPICE_USERINIT_DIR not set"):
        command_bench.signoff_osdi({}, "wien_bridge.osdi")


def test_osdi_without_spiceinit_fails(tmp_path):
    with pytest.raises(command_bench.BenchError, match=r"\.spiceinit: no such file"):
        command_bench.signoff_osdi({"SPICE_USERINIT_DIR": str(tmp_path)}, "wien_bridge.osdi")


def test_osdi_without_a_line_for_the_model_fails(tmp_path, compiled):
    environment = signoff_init(tmp_path, ["set num_threads=1", f"osdi {compiled.parent / 'psp103.osdi'}",
                                          f"* osdi {compiled}"])
    with pytest.raises(command_bench.BenchError, match="0 osdi lines load wien_bridge.osdi"):
        command_bench.signoff_osdi(environment, "wien_bridge.osdi")


@pytest.mark.parametrize("second", ["osdi {compiled}", "osdi /elsewhere/wien_bridge.osdi"])
def test_osdi_with_two_lines_for_the_model_fails(tmp_path, compiled, second):
    environment = signoff_init(tmp_path, [f"osdi {compiled}", second.format(compiled=compiled)])
    with pytest.raises(command_bench.BenchError, match="2 osdi lines load wien_bridge.osdi"):
        command_bench.signoff_osdi(environment, "wien_bridge.osdi")


def test_osdi_of_a_missing_compiled_file_fails(tmp_path, compiled):
    compiled.unlink()
    environment = signoff_init(tmp_path, [f"osdi {compiled}"])
    with pytest.raises(command_bench.BenchError, match="no such file, so the model is not compiled"):
        command_bench.signoff_osdi(environment, "wien_bridge.osdi")


@pytest.mark.parametrize("line", ["osdi {compiled}", "  osdi '{compiled}'  ", 'osdi "{compiled}"'])
def test_osdi_line_of_the_model_is_returned(tmp_path, compiled, line):
    line = line.format(compiled=compiled)
    environment = signoff_init(tmp_path, ["set num_threads=1", f"osdi {compiled.parent / 'psp103.osdi'}", line])
    assert command_bench.signoff_osdi(environment, "wien_bridge.osdi") == line.strip()


def test_osdi_line_without_a_file_fails(tmp_path, compiled):
    environment = signoff_init(tmp_path, [f"osdi {compiled}", "osdi "])
    with pytest.raises(command_bench.BenchError, match="osdi"):
        command_bench.signoff_osdi(environment, "wien_bridge.osdi")
