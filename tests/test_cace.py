import csv
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from cavlet.cace_results import latest_run, parameter_table, read_datasheet

ROOT = Path(__file__).resolve().parents[1]
DATASHEET = ROOT / "cace/wien_bridge.yaml"
TEMPLATES = ROOT / "cace/templates"
LIMITS = ROOT / "signoff/wien_bridge.limits.toml"

# The CI point of the datasheet against signoff's figure of the same kind (design review DR23)
TOLERANCE = 1e-4
NOT_EXTRACTED = "is not the netlist that signoff extract writes"


class AgreementError(Exception):
    """Two figures that differ by more than the tolerance, or one that is missing."""


def signoff_value(path, row, where):
    """One figure of the values.csv that signoff sim leaves for datasheets."""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise AgreementError(f"cannot read {path}: {error.strerror}") from None
    found = [entry for entry in rows if entry.get("row") == row and entry.get("where") == where]
    if len(found) != 1:
        raise AgreementError(f"{path} has {len(found)} values of row {row} at {where}, expected one")
    try:
        return float(found[0]["value"])
    except (TypeError, ValueError):
        raise AgreementError(f"{path}: row {row} at {where} is not a number: {found[0]['value']!r}") from None


def check_agreement(ours, theirs, tolerance=TOLERANCE):
    difference = abs(ours / theirs - 1)
    if difference > tolerance:
        raise AgreementError(f"{ours:.6g} against {theirs:.6g} differs by {difference:.2e}, more than {tolerance:g}")
    return difference


def cace(root, run_path, *arguments):
    environment = dict(os.environ, HOME=str(run_path / "home"))
    return subprocess.run([str(root / "scripts/cace.sh"), "-j", "1", "--run-path", str(run_path / "runs"), *arguments],
                          cwd=root, env=environment, capture_output=True, text=True, timeout=600)


@pytest.fixture(scope="module")
def extracted_core():
    path = ROOT / "build/extracted/wien_core.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make build writes it")
    return path


def test_f0_at_tt_agrees_with_signoff(tmp_path, extracted_core):
    result = cace(ROOT, tmp_path, "-p", "f0_typical")
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    parameter = read_datasheet(DATASHEET)["parameters"]["f0_typical"]
    header, rows = parameter_table(latest_run(tmp_path / "runs"), "f0_typical", parameter, TEMPLATES)
    assert header == ["corner", "temperature", "f0_khz"]
    assert len(rows) == 1 and rows[0][:2] == ["tt", "27"]
    ours = float(rows[0][2])

    sim = subprocess.run(["signoff", "sim", "signoff/wien_bridge.toml", "ac", "--corner", "tt", "-j", "1"],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert sim.returncode == 0, sim.stdout[-3000:] + sim.stderr[-3000:]
    theirs = signoff_value(ROOT / "build/signoff/wien_bridge.sim.ac/spec/values.csv", "f0", "tt temp=27")

    difference = check_agreement(ours, theirs)
    print(f"f0 at tt and 27 C: CACE {ours:.4f} kHz, signoff {theirs:.4f} kHz, difference {difference:.1e}")


def test_template_refuses_a_netlist_not_extracted(tmp_path, extracted_core):
    root = tmp_path / "project"
    for folder in ("cace", "xschem", "scripts"):
        shutil.copytree(ROOT / folder, root / folder)
    (root / ".venv").symlink_to(ROOT / ".venv")

    # The schematic's own netlist in place of the extracted one
    (root / "build/extracted").mkdir(parents=True)
    shutil.copy(ROOT / "build/netlist/wien_core.spice", root / "build/extracted/wien_core.spice")

    result = cace(root, tmp_path, "-p", "f0_typical")
    assert result.returncode != 0
    logs = (tmp_path / "runs").glob("RUN_*/parameters/f0_typical/run_0/ngspice_stdout.out")
    assert any(NOT_EXTRACTED in log.read_text() for log in logs)


def test_corner_includes_follow_the_locked_limits():
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    assert corners
    for corner in corners:
        lines = (TEMPLATES / f"corners/{corner['name']}.spice").read_text().splitlines()
        sections = {line.split()[1]: line.split()[2] for line in lines if line.startswith(".lib")}
        assert sections == {
            "cornerMOShv.lib": f"mos_{corner['process']}",
            "cornerRES.lib": f"res_{corner.get('res', 'typ')}",
            "cornerCAP.lib": f"cap_{corner.get('cap', 'typ')}",
        }
        assert f".param corner_vdd = {corner['vdd']}" in lines
        assert f".temp {corner['temp']}" in lines


def test_block_templates_start_settled_as_the_block_benches():
    stimulus = (ROOT / "benches/block_stimulus.sp").read_text().splitlines()
    wanted = [line for line in stimulus if line.startswith(".param start_x")]
    assert len(wanted) == 1
    for template in ("delay.sch", "power.sch"):
        assert wanted[0] in (TEMPLATES / template).read_text().splitlines()


def test_values_file_gives_one_figure(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nf0,tt temp=27,470.401,kHz,layout\nf0,tt temp=85,465.367,kHz,layout\n")
    assert signoff_value(path, "f0", "tt temp=27") == 470.401


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("row,where,value,unit,netlist\nf0,tt temp=85,465.367,kHz,layout\n", "0 values"),
    ("row,where,value,unit,netlist\nf0,tt temp=27,470.4,kHz,layout\nf0,tt temp=27,470.5,kHz,layout\n", "2 values"),
    ("row,where,value,unit,netlist\nf0,tt temp=27,fast,kHz,layout\n", "not a number"),
])
def test_values_file_missing_or_garbled_fails(tmp_path, text, message):
    path = tmp_path / "values.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(AgreementError, match=message):
        signoff_value(path, "f0", "tt temp=27")


@pytest.mark.parametrize("ours, theirs", [(470.4 * (1 + 0.99e-4), 470.4), (470.4, 470.4 * (1 + 0.99e-4))])
def test_agreement_just_inside_passes_in_both_orders(ours, theirs):
    assert check_agreement(ours, theirs) < TOLERANCE


@pytest.mark.parametrize("ours, theirs", [(470.4 * (1 + 1.01e-4), 470.4), (470.4, 470.4 * (1 + 1.01e-4))])
def test_agreement_just_past_fails_in_both_orders(ours, theirs):
    with pytest.raises(AgreementError, match="differs by"):
        check_agreement(ours, theirs)
