import ast
import cmath
import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ac.py"

specification = importlib.util.spec_from_file_location("ac_bench", BENCH)
ac = importlib.util.module_from_spec(specification)
specification.loader.exec_module(ac)

CORNERS = {
    "tt": {"process": "tt", "res": "typ", "cap": "typ", "temp": 27, "vdd": 3.3},
    "ss": {"process": "ss", "res": "wcs", "cap": "wcs", "temp": 85, "vdd": 3.0},
    "ff": {"process": "ff", "res": "bcs", "cap": "bcs", "temp": -40, "vdd": 3.6},
}


def models():
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    folder = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    assert folder.is_dir(), f"{folder} is missing"
    return folder


def header(corner):
    """The header that signoff writes for a corner."""
    folder, setting = models(), CORNERS[corner]
    process, res, cap = setting["process"], setting["res"], setting["cap"]
    return (f"* {corner}\n"
            f".lib {folder}/cornerMOSlv.lib mos_{process}\n"
            f".lib {folder}/cornerMOShv.lib mos_{process}\n"
            f".lib {folder}/cornerRES.lib res_{res}\n"
            f".lib {folder}/cornerCAP.lib cap_{cap}\n"
            f".lib {folder}/cornerHBT.lib hbt_typ\n"
            f".lib {folder}/cornerDIO.lib dio_{process}\n"
            f".include {folder}/sg13g2_bondpad.lib\n"
            f".option seed=1\n.temp {setting['temp']}\n.param vdd={setting['vdd']}\n")


def ideal_core(resistance, capacitance, ports="DP DN OUTP OUTN VSS", outputs=("OUTP", "OUTN")):
    lines = [f".subckt wien_core {ports}"]
    for half, output in zip("PN", outputs):
        lines += [f"rs{half} D{half} M{half} {resistance}", f"cs{half} M{half} X{half} {capacitance}",
                  f"cp{half} X{half} VSS {capacitance}", f"rp{half} X{half} {output} {resistance}"]
    return "\n".join(lines + [".ends", ""])


def kit_core():
    """wien_core as the schematic draws it: 8 rppd units per resistor, 16 cap_cmim units per capacitor."""
    lines = [".subckt wien_core DP DN OUTP OUTN VSS"]
    for half in "PN":
        for name, start, end in (("RS", f"D{half}", f"M{half}"), ("RP", f"X{half}", f"OUT{half}")):
            nodes = [start] + [f"{name}{half}_{unit}" for unit in range(1, 8)] + [end]
            lines += [f"X{name}{half}[{unit + 1}] {nodes[unit]} {nodes[unit + 1]} VSS rppd w=2e-6 l=30.59e-6 m=1 b=0"
                      for unit in range(8)]
        for name, top, bottom in (("CS", f"M{half}", f"X{half}"), ("CP", f"X{half}", "VSS")):
            lines += [f"X{name}{half}[{unit}] {top} {bottom} cap_cmim w=20.36e-6 l=20.36e-6 m=1" for unit in range(1, 17)]
    return "\n".join(lines + [".ends", ""])


def capacitance_for(frequency, resistance=32e3):
    return 1 / (2 * math.pi * resistance * frequency)


def run_bench(folder, netlist, corner="tt", drop=(), header_text=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner))
    if netlist is not None:
        (folder / "cells.spice").write_text(netlist)
    setting = CORNERS[corner]
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_CORNER=corner,
                       SIGNOFF_PROCESS=setting["process"], SIGNOFF_RES=setting["res"], SIGNOFF_CAP=setting["cap"],
                       SIGNOFF_VDD=str(setting["vdd"]), SIGNOFF_TEMP=str(setting["temp"]), SIGNOFF_SEED="")
    for name in drop:
        environment.pop(name)
    if header_text is not None:
        (folder / "header.spice").write_text(header_text)
    # signoff runs the bench with the project's virtual environment, as the tests run
    return subprocess.run([sys.executable, str(BENCH.relative_to(ROOT))], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(done):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in done.stdout.splitlines() if "=" in line)}


def f0_khz(done):
    assert done.returncode == 0, done.stderr
    assert set(figures(done)) == {"f0_khz", "phase_deg", "model_phase_deg", "model_error_deg"}
    return figures(done)["f0_khz"]


def assert_fails(done, message):
    assert done.returncode != 0
    assert "f0_khz" not in done.stdout
    assert "model_error_deg" not in done.stdout
    assert message in done.stderr, done.stderr


def sweep_of(ratio, points=200):
    frequencies = [ac.LOW_HZ * (ac.HIGH_HZ / ac.LOW_HZ) ** (step / (points - 1)) for step in range(points)]
    return [(frequency, ratio(frequency)) for frequency in frequencies]


def bridge(f0):
    """Output current over drive of an ideal bridge, times R."""
    def ratio(frequency):
        x = 1j * frequency / f0
        return x / (1 + 3 * x + x * x)
    return ratio


# ideal elements

@pytest.mark.parametrize("resistance, capacitance", [(32e3, 10e-12), (20e3, 4.7e-12)])
def test_ideal_bridge_gives_one_over_two_pi_rc(tmp_path, resistance, capacitance):
    done = run_bench(tmp_path, ideal_core(resistance, capacitance))
    expected = 1 / (2 * math.pi * resistance * capacitance) / 1e3
    assert f0_khz(done) == pytest.approx(expected, rel=5e-4, abs=0.01)


def test_ideal_bridge_phase_at_f_drive(tmp_path):
    """By hand, an ideal half has a phase of atan((1 − x²) / 3x) with x = f/f0, here at 500 kHz."""
    done = run_bench(tmp_path, ideal_core(32e3, 10e-12))
    ratio = 500e3 * 2 * math.pi * 32e3 * 10e-12
    expected = math.degrees(math.atan((1 - ratio ** 2) / (3 * ratio)))
    assert figures(done)["phase_deg"] == pytest.approx(expected, abs=2e-6)
    assert figures(done)["model_phase_deg"] == pytest.approx(expected, abs=1e-6)
    assert figures(done)["model_error_deg"] < 2e-6


# kit devices

@pytest.fixture(scope="module")
def kit_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit")
    return {corner: run_bench(folder / corner, kit_core(), corner) for corner in CORNERS}


def test_kit_bridge_at_typical(kit_runs):
    assert f0_khz(kit_runs["tt"]) == pytest.approx(497, rel=0.03)


def test_kit_bridge_moves_the_expected_way_at_the_corners(kit_runs):
    assert f0_khz(kit_runs["ss"]) < f0_khz(kit_runs["tt"]) < f0_khz(kit_runs["ff"])


@pytest.mark.parametrize("corner", CORNERS)
def test_kit_bridge_agrees_with_the_model(kit_runs, corner):
    assert f0_khz(kit_runs[corner]) > 0
    assert figures(kit_runs[corner])["model_error_deg"] < 0.001


def test_kit_bridge_phase_sign_at_the_corners(kit_runs):
    """Slow corners raise R and C, so f0 falls below 500 kHz and the phase there is negative."""
    assert figures(kit_runs["ss"])["phase_deg"] < 0 < figures(kit_runs["ff"])["phase_deg"]


# ends of the search range

@pytest.mark.parametrize("frequency", [2.9e6, 104e3])
def test_f0_just_inside_the_range(tmp_path, frequency):
    done = run_bench(tmp_path, ideal_core(32e3, capacitance_for(frequency)))
    assert f0_khz(done) == pytest.approx(frequency / 1e3, rel=5e-4)


@pytest.mark.parametrize("frequency", [3.2e6, 96e3])
def test_f0_just_outside_the_range_fails(tmp_path, frequency):
    done = run_bench(tmp_path, ideal_core(32e3, capacitance_for(frequency)))
    assert_fails(done, "no zero-phase crossing between 100 kHz and 3 MHz")


# faults

def test_swapped_outputs_fail(tmp_path):
    done = run_bench(tmp_path, ideal_core(32e3, 10e-12, outputs=("OUTN", "OUTP")))
    assert_fails(done, "as if OUTP and OUTN were swapped")


def test_ports_in_another_order_fail(tmp_path):
    done = run_bench(tmp_path, ideal_core(32e3, 10e-12, ports="DP DN OUTN OUTP VSS"))
    assert_fails(done, "wien_core has ports DP DN OUTN OUTP VSS")


def test_missing_netlist_fails(tmp_path):
    done = run_bench(tmp_path, None)
    assert_fails(done, "cells.spice: no such file")


def test_missing_variable_fails(tmp_path):
    done = run_bench(tmp_path, ideal_core(32e3, 10e-12), drop=["SIGNOFF_VDD"])
    assert_fails(done, "SIGNOFF_VDD not set")


def test_temperature_that_disagrees_with_the_header_fails(tmp_path):
    done = run_bench(tmp_path, ideal_core(32e3, 10e-12), header_text=header("tt").replace(".temp 27", ".temp 85"))
    assert_fails(done, "the header sets .temp 85 but SIGNOFF_TEMP is 27")


def test_device_that_the_model_cannot_read_fails(tmp_path):
    netlist = ideal_core(32e3, 10e-12).replace(".ends", "rextra DP VSS 1meg tc1=1e-3\n.ends")
    done = run_bench(tmp_path, netlist)
    assert_fails(done, "bridge model:")


def test_ngspice_error_fails(tmp_path):
    netlist = ideal_core(32e3, 10e-12).replace(".ends", "xextra DP VSS no_such_cell\n.ends")
    done = run_bench(tmp_path, netlist)
    assert_fails(done, "ngspice failed")


# parser and crossing finder

def test_parser_reads_a_table():
    text = "frequency real(ratio) imag(ratio)\n1e5 1.0 2.0\n3e6 1.5 -0.5\n"
    assert ac.read_sweep(text) == [(1e5, 1 + 2j), (3e6, 1.5 - 0.5j)]


@pytest.mark.parametrize("text, message", [
    ("", "no heading"),
    ("\x00\x7fgarbage\n", "no heading"),
    ("frequency real(ratio) imag(ratio)\n", "too few"),
    ("frequency real(ratio) imag(ratio)\n1e5 1.0 2.0\n3e6 1.5\n", "expected three numbers"),
    ("frequency real(ratio) imag(ratio)\n1e5 1.0 2.0\n3e6 nan -0.5\n", "not a finite number"),
    ("frequency real(ratio) imag(ratio)\n1e5 1.0 2.0\n2e6 1.5 -0.5\n", "short of"),
    ("frequency real(ratio) imag(ratio)\n3e6 1.0 2.0\n1e5 1.5 -0.5\n", "do not rise"),
])
def test_garbled_table_fails(text, message):
    with pytest.raises(ac.BenchError, match=message):
        ac.read_sweep(text)


def test_finder_interpolates_the_crossing():
    assert ac.zero_phase_frequency(sweep_of(bridge(497.36e3))) == pytest.approx(497.36e3, rel=1e-6)


def test_finder_ignores_antiphase():
    sweep = sweep_of(lambda frequency: -bridge(497e3)(frequency))
    assert all(abs(ac.phase_degrees(ratio)) > 90 for _, ratio in sweep)
    with pytest.raises(ac.BenchError, match="no zero-phase crossing .* as if OUTP and OUTN were swapped"):
        ac.zero_phase_frequency(sweep)


def test_finder_rejects_two_crossings():
    sweep = sweep_of(lambda frequency: cmath.exp(0.5j * math.cos(2 * math.log(frequency / ac.LOW_HZ))))
    with pytest.raises(ac.BenchError, match="2 zero-phase crossings .* expected one"):
        ac.zero_phase_frequency(sweep)


def test_bench_uses_the_standard_library_and_cavlet_only():
    tree = ast.parse(BENCH.read_text())
    imported = {alias.name.split(".")[0] for node in ast.walk(tree) if isinstance(node, ast.Import) for alias in node.names}
    imported |= {node.module.split(".")[0] for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)}
    assert imported <= sys.stdlib_module_names | {"cavlet"}
