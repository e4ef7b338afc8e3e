import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from cavlet import cases
from cavlet.command_bench import BenchError
from test_ac_bench import header

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "unit.py"

specification = importlib.util.spec_from_file_location("unit_bench", BENCH)
unit = importlib.util.module_from_spec(specification)
specification.loader.exec_module(unit)


def run_bench(folder, device, netlist):
    """The bench on the schematic netlists of the cases, with the kit's typical models at 27 C."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header("tt"))
    (folder / "cells.spice").write_text(netlist)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_CORNER="tt", SIGNOFF_VDD="3.3",
                       SIGNOFF_TEMP="27")
    return subprocess.run([sys.executable, str(BENCH.relative_to(ROOT)), device], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def schematics(device):
    return "".join(cases.netlist(case) for case in cases.of_device(device))


def printed(done):
    """Extracted value and error_pct of each case, in the order printed."""
    assert done.returncode == 0, done.stderr
    values = [float(line.split()[2]) for line in done.stdout.splitlines() if ": extracted " in line]
    errors = [float(line.split("=")[1]) for line in done.stdout.splitlines() if line.startswith("error_pct =")]
    assert len(values) == len(errors)
    return values, errors


def index_of(device, name):
    return [case.name for case in cases.of_device(device)].index(name)


# The kit's simulation widens rppd twice by 6 nm and narrows rhigh twice by 40 nm, while
# the PCell form counts each offset once (design review DR13). Each case is the body's
# squares times the sheet plus two heads.
RESISTORS_BY_HAND = [
    ("rppd", "rppd_w2_l30p59", 260 * 30.59 / 2.012 + 2 * 35 / 2, 260 * 30.59 / 2.006 + 2 * 35 / 2),
    ("rhigh", "rhigh_w0p5_l10", 1360 * 10 / 0.42 + 2 * 80 / 0.5, 1360 * 10 / 0.46 + 2 * 80 / 0.5),
]


@pytest.mark.parametrize("device, name, by_hand, form", RESISTORS_BY_HAND)
def test_resistor_by_hand(tmp_path, device, name, by_hand, form):
    values, errors = printed(run_bench(tmp_path, device, schematics(device)))
    assert values[index_of(device, name)] == pytest.approx(by_hand, rel=2e-4)
    assert errors[index_of(device, name)] == pytest.approx(100 * abs(by_hand - form) / form, abs=0.01)


def test_cmim_by_hand(tmp_path):
    """The bridge unit of 20.36 um is 1.5 fF/um2 of area and 40 aF/um of perimeter on its drawn sides."""
    values, _ = printed(run_bench(tmp_path, "cmim", schematics("cmim")))
    assert values[index_of("cmim", "cmim_w20p36")] == pytest.approx(1.5e-15 * 20.36 ** 2 + 40e-18 * 4 * 20.36, rel=2e-4)


def test_a_missing_case_fails(tmp_path):
    found = cases.of_device("cmim")
    done = run_bench(tmp_path, "cmim", cases.netlist(found[0]))
    assert done.returncode != 0
    assert f"no .subckt {found[1].name}" in done.stderr
    assert "error_pct" not in done.stdout


def test_an_unknown_device_fails(tmp_path):
    done = run_bench(tmp_path, "npn", schematics("rppd"))
    assert done.returncode != 0
    assert "usage: unit.py rppd|rhigh|cmim" in done.stderr


def test_error_is_a_magnitude_in_both_directions():
    assert unit.error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert unit.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert unit.error_pct(110.01, 100.0) > 10
    assert unit.error_pct(89.99, 100.0) > 10


def test_a_value_that_is_no_parameter_fails():
    with pytest.raises(BenchError, match="no resistance or capacitance"):
        unit.error_pct(1.0, 0.0)


def test_values_follow_the_columns():
    values = unit.extracted_values("rppd", " 0  1e-6  2e-6\n", 2)
    assert values == pytest.approx([0.01 / 1e-6, 0.01 / 2e-6])
    values = unit.extracted_values("rppd", " 0  2e-6  1e-6\n", 2)
    assert values == pytest.approx([0.01 / 2e-6, 0.01 / 1e-6])


@pytest.mark.parametrize("text, words", [
    ("", "expected one row of data, found 0"),
    (" 0 1e-6 2e-6\n 0 1e-6 2e-6\n", "expected one row of data, found 2"),
    (" 0 1e-6\n", "expected 3 columns of data, found 2"),
    (" 0 1e-6 nan(ind)\n", "cannot read the data row"),
    (" 0 1e-6 -2e-6\n", "which is no device current"),
    (" 0 1e-6 0\n", "which is no device current"),
])
def test_garbled_data_fails(text, words):
    with pytest.raises(BenchError, match=words.replace("(", r"\(").replace(")", r"\)")):
        unit.extracted_values("rppd", text, 2)
