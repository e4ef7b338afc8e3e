import datetime
import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cavlet.temperature_fit import curvature
from test_ac_bench import header as typical_header, kit_core

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "sweep.sp"
POST = ROOT / "benches" / "sweep_fit.py"
FAULT = ROOT / "tests" / "faults" / "stuck_temperature.patch"

specification = importlib.util.spec_from_file_location("sweep_fit", POST)
sweep_fit = importlib.util.module_from_spec(specification)
specification.loader.exec_module(sweep_fit)

GRID = sweep_fit.GRID_C
FIGURES = {"sens_mdeg_per_k", "residual_k", "residual_corrected_k", "span_deg"}

ERROR = re.compile(r"error|fatal|abort|unable to|can't|cannot|couldn't|could not|not found|undefined|"
                   r"too (few|many)|singular|no such|iteration limit|timestep too small", re.IGNORECASE)


def kit():
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    folder = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice")
    assert (folder / "models").is_dir(), f"{folder / 'models'} is missing"
    assert (folder / ".spiceinit").is_file(), f"{folder / '.spiceinit'} is missing"
    return folder


def header(temp=27):
    """The header that signoff writes for the typical corner, at another temperature if asked."""
    kit()
    return typical_header("tt").split("\n", 1)[1].replace(".temp 27", f".temp {temp}")


def run_deck(folder, deck, temp=27):
    """ngspice on a deck put together as signoff does it, returning what ngspice printed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(kit_core())
    body = deck.split("\n", 1)[1]
    (folder / "run.sp").write_text(f"* run at tt, 3.3 V, {temp} C\n{header(temp)}.include cells.spice\n{body}")

    # ngspice reads the .spiceinit of its working folder first, and the kit's copy
    # leaves ngspice at two threads
    shutil.copyfile(kit() / ".spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as file:
        file.write("set num_threads=1\n")

    environment = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)
    output = done.stdout + done.stderr
    errors = [line for line in output.splitlines() if ERROR.search(line)]
    assert done.returncode == 0 and not errors, output[-2000:]
    return output


def printed_phases(output):
    return [float(value) for value in re.findall(r"(?m)^phase_deg = (\S+)\s*$", output)]


def single_point_deck():
    """The circuit of the sweep deck with one AC point at the netlist's own temperature."""
    deck = DECK.read_text()
    circuit = deck[:deck.index(".control")]
    phase = re.search(r"(?m)^\s*(let phase_deg = .*)$", deck)[1]
    return f"{circuit}.control\nset numdgt=12\nac lin 1 500k 500k\n{phase}\nprint phase_deg\n.endc\n.end\n"


def run_post(folder, drop=()):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt",
                       SIGNOFF_VDD="3.3", SIGNOFF_TEMP="27", SIGNOFF_SEED="")
    for name in drop:
        environment.pop(name)
    return subprocess.run([sys.executable, str(POST.relative_to(ROOT))], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(done):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in done.stdout.splitlines() if "=" in line)}


def assert_fails(done, message):
    assert done.returncode != 0
    assert not set(figures(done)) & FIGURES, done.stdout
    assert message in done.stderr, done.stderr


def table(temperatures, phases):
    rows = [" frequency         temp_c            phase_deg"]
    rows += [f" 5.0000000000e+05 {celsius:.10e} {phase:.10e}" for celsius, phase in zip(temperatures, phases)]
    return "\n".join(rows) + "\n"


def falling(temperatures):
    return [-2.4 - 6.3e-3 * (celsius - 27) - 1.5e-5 * (celsius - 27) ** 2 for celsius in temperatures]


# deck on the kit devices

@pytest.fixture(scope="module")
def kit_sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweep")
    return folder, run_deck(folder, DECK.read_text())


def test_deck_runs_the_grid_of_the_post_script():
    found = re.search(r"(?m)^\s*foreach\s+\w+\s+(.*)$", DECK.read_text())
    assert [float(word) for word in found[1].split()] == GRID


def test_phase_falls_with_temperature(kit_sweep):
    folder, output = kit_sweep
    temperatures, phases = sweep_fit.read_sweep(folder / sweep_fit.DATA)
    assert temperatures == GRID
    assert all(later < earlier for earlier, later in zip(phases, phases[1:]))
    assert printed_phases(output) == pytest.approx(phases, rel=1e-10)


@pytest.mark.parametrize("position", [0, -1])
def test_a_point_of_the_loop_equals_a_run_at_its_temperature(kit_sweep, tmp_path, position):
    folder, output = kit_sweep
    loop = printed_phases(output)[position]
    single = printed_phases(run_deck(tmp_path, single_point_deck(), temp=GRID[position]))
    assert len(single) == 1
    assert single[0] == pytest.approx(loop, rel=1e-11, abs=0)


def test_post_prints_the_figures(kit_sweep):
    folder, _ = kit_sweep
    done = run_post(folder)
    assert done.returncode == 0, done.stderr
    found = figures(done)
    assert set(found) == FIGURES
    assert found["sens_mdeg_per_k"] == pytest.approx(6.18, rel=0.03)
    assert found["span_deg"] == pytest.approx(0.77, rel=0.03)
    assert found["residual_k"] == pytest.approx(6.0, rel=0.1)
    assert found["residual_corrected_k"] < found["residual_k"] / 20


def test_stuck_temperature_fault_gives_one_phase(tmp_path):
    assert shutil.which("patch"), "patch is not on the PATH"
    (tmp_path / "benches").mkdir()
    shutil.copyfile(DECK, tmp_path / "benches" / DECK.name)
    done = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    output = run_deck(tmp_path / "run", (tmp_path / "benches" / DECK.name).read_text())
    phases = printed_phases(output)
    assert len(phases) == len(GRID)
    assert max(phases) - min(phases) == 0

    # The post script gives the flat sweep's slope and span, which the span row then fails
    done = run_post(tmp_path / "run")
    assert done.returncode == 0, done.stderr
    found = figures(done)
    assert found["sens_mdeg_per_k"] == 0 and found["span_deg"] == 0
    assert "residual_k" not in found
    assert "so residual_k has no value" in done.stderr


# post script on files it can't use

def test_post_fails_without_the_file(tmp_path):
    assert_fails(run_post(tmp_path), "sweep.data: no such file")


def test_post_fails_without_its_folder():
    assert_fails(run_post(ROOT, drop=["SIGNOFF_DIR"]), "SIGNOFF_DIR not set")


@pytest.mark.parametrize("text, message", [
    ("", "no heading"),
    ("\x00\x7fgarbage\n", "no heading"),
    (table(GRID, falling(GRID)).replace("-2.4", "-2.4x", 1), "expected three numbers"),
    (table(GRID, falling(GRID)).replace(" 5.0000000000e+05 ", " 5.0000000000e+05 nan ", 1), "expected three numbers"),
    (table(GRID, falling(GRID)[:-1] + [math.nan]), "not a finite number"),
    (table(GRID[:-1], falling(GRID[:-1])), "expected the 14 of the grid"),
    (table(GRID[:-1] + [80], falling(GRID)), "expected the 14 of the grid"),
    (table(GRID + [90], falling(GRID + [90])), "expected the 14 of the grid"),
    (table(GRID, falling(GRID)).replace("5.0000000000e+05", "1.0000000000e+05"), "not at 500000 Hz"),
])
def test_post_fails_on_a_garbled_file(tmp_path, text, message):
    (tmp_path / sweep_fit.DATA).write_text(text)
    assert_fails(run_post(tmp_path), message)


def test_post_accepts_a_good_table(tmp_path):
    (tmp_path / sweep_fit.DATA).write_text(table(GRID, falling(GRID)))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    slope = np.polyfit(GRID, falling(GRID), 1)[0]
    assert figures(done)["sens_mdeg_per_k"] == pytest.approx(-slope * 1e3, abs=1e-4)
    assert figures(done)["span_deg"] == pytest.approx(falling(GRID)[0] - falling(GRID)[-1], abs=1e-5)


# stored curvature

def test_committed_curvature_names_its_run():
    first = sweep_fit.CURVATURE.read_text().splitlines()[0]
    assert first.startswith("# Generated by benches/sweep_fit.py --store from ")
    assert f"`{sweep_fit.STORE_COMMAND}`" in first
    assert re.search(r"\(signoff [\w.]+\) on \d{4}-\d\d-\d\d\.$", first), first
    assert math.isfinite(sweep_fit.read_curvature(sweep_fit.CURVATURE))


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("curvature_deg_per_k2 = = 1\n", "not readable as TOML"),
    ("\x00\x01\n", "not readable as TOML"),
    ("curvature = -1.5e-5\n", "missing or not a finite number"),
    ('curvature_deg_per_k2 = "-1.5e-5"\n', "missing or not a finite number"),
    ("curvature_deg_per_k2 = nan\n", "missing or not a finite number"),
    ("curvature_deg_per_k2 = true\n", "missing or not a finite number"),
])
def test_bad_curvature_file_fails(tmp_path, text, message):
    path = tmp_path / "sweep_curvature.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sweep_fit.BenchError, match=message):
        sweep_fit.read_curvature(path)


def test_store_writes_the_curvature_of_a_typical_run(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt, 3.3 V, 27 C\n.end\n")
    (tmp_path / sweep_fit.DATA).write_text(table(GRID, falling(GRID)))
    path = tmp_path / "curvature.toml"
    value = sweep_fit.store(tmp_path, path, "signoff 1.6c", datetime.date(2026, 1, 2))

    assert value == pytest.approx(-1.5e-5, rel=1e-6)
    assert value == pytest.approx(curvature(GRID, falling(GRID)), rel=1e-9)
    assert sweep_fit.read_curvature(path) == value
    first = path.read_text().splitlines()[0]
    assert first.endswith(f"`{sweep_fit.STORE_COMMAND}` (signoff 1.6c) on 2026-01-02.")


@pytest.mark.parametrize("title, message", [
    ("* run at ss, 3 V, 85 C, res wcs, cap wcs", "a run at ss"),
    ("* sweep", "names no corner"),
    (None, "run.sp: no such file"),
])
def test_store_takes_only_a_typical_run(tmp_path, title, message):
    if title is not None:
        (tmp_path / "run.sp").write_text(f"{title}\n.end\n")
    (tmp_path / sweep_fit.DATA).write_text(table(GRID, falling(GRID)))
    path = tmp_path / "curvature.toml"
    with pytest.raises(sweep_fit.BenchError, match=message):
        sweep_fit.store(tmp_path, path, "signoff 1.6c", datetime.date(2026, 1, 2))
    assert not path.exists()
