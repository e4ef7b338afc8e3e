import os
import re
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from cavlet import cases, primitives
from cavlet.cases import CASES
from cavlet.technology import LAYERS, KitError, kit_folder, setting
from conftest import labels, run_klayout

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "tests" / "cases"
WRITER = ROOT / "scripts" / "write_cases.py"

# The kit's own form functions, run where its PCell library is loaded
KIT_VALUES = """
import sys
sys.path.insert(0, root)
from sg13g2_pycell_lib.ihp.utility_functions import CbCapCalc, CbResCalc
from cavlet.cases import CASES
for case in CASES:
    if case.device in ("rppd", "rhigh"):
        print(case.name, CbResCalc("R", 0, f"{case.length:g}u", f"{case.width:g}u", case.bends, "0.18u", case.device))
    elif case.device == "cmim":
        print(case.name, CbCapCalc("C", 0, f"{case.length:g}u", f"{case.width:g}u", "cmim"))
"""


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """Every case written into tests/cases, with the netlists that were there before."""
    before = {path.name: path.read_text() for path in FOLDER.glob("*.spice")}
    printed = run_klayout(["-rd", f"output={FOLDER}", "-r", str(WRITER)], tmp_path_factory.mktemp("kit"))
    assert f"of {len(CASES)} cases" in printed
    return before


def read(case):
    layout = db.Layout()
    layout.read(str(FOLDER / f"{case.name}.gds"))
    tops = layout.top_cells()
    assert [cell.name for cell in tops] == [case.name]
    top = tops[0]
    top.flatten(True)
    return layout, top


def region(layout, top, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def test_each_case_has_its_layout_and_netlist(written):
    for case in CASES:
        assert (FOLDER / f"{case.name}.gds").is_file(), case.name
        assert (FOLDER / f"{case.name}.spice").is_file(), case.name
    assert {path.stem for path in FOLDER.glob("*.spice")} == {case.name for case in CASES}


def test_committed_netlists_are_what_the_list_writes(written):
    for case in CASES:
        text = (FOLDER / f"{case.name}.spice").read_text()
        assert text == cases.netlist(case)
        assert written.get(f"{case.name}.spice") == text, f"commit tests/cases/{case.name}.spice again"


@pytest.mark.parametrize("case", CASES, ids=lambda case: case.name)
def test_layout_has_the_ports_of_the_list(written, case):
    layout, top = read(case)
    assert set(labels(layout, top)) == set(case.ports)


@pytest.mark.parametrize("case", [case for case in CASES if case.device in ("rppd", "rhigh")],
                         ids=lambda case: case.name)
def test_resistor_body_has_the_listed_size(written, case):
    """A bent body is b + 1 segments side by side at the minimum poly space, joined across its far end."""
    layout, top = read(case)
    body = region(layout, top, "PolyRes")
    assert body.count() == 1
    space = 0.18 * case.bends
    expected = ((case.bends + 1) * case.width + space, case.length + (case.width if case.bends else 0))
    assert (body.bbox().width(), body.bbox().height()) == tuple(round(value * 1000) for value in expected)


@pytest.mark.parametrize("case", [case for case in CASES if case.device == "cmim"], ids=lambda case: case.name)
def test_capacitor_has_the_listed_size(written, case):
    layout, top = read(case)
    plate = region(layout, top, "MIM")
    assert plate.count() == 1
    assert (plate.bbox().width(), plate.bbox().height()) == (round(case.width * 1000), round(case.length * 1000))


@pytest.mark.parametrize("case", [case for case in CASES if case.device.startswith("hv_")], ids=lambda case: case.name)
def test_mos_has_the_listed_fingers(written, case):
    layout, top = read(case)
    gates = region(layout, top, "GatPoly") & region(layout, top, "Activ")
    assert gates.count() == case.fingers
    finger = round(case.width / case.fingers * 1000)
    assert {(gate.bbox().width(), gate.bbox().height()) for gate in gates.each()} == {(round(case.length * 1000),
                                                                                      finger)}


def test_signoff_lists_every_case_as_a_cell():
    configuration = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    assert {cell["name"]: cell["ports"].split() for cell in configuration["cell"]} == {
        case.name: case.ports for case in CASES}
    benches = {bench["name"]: bench for bench in configuration["bench"]}
    for device in ("rppd", "rhigh", "cmim"):
        assert benches[f"unit_{device}"]["cell"] == [case.name for case in cases.of_device(device)]


def test_pcell_values_are_the_kit_forms(tmp_path):
    """Our R and C against the kit's own form functions, run inside KLayout."""
    script = tmp_path / "values.py"
    script.write_text(KIT_VALUES)
    printed = run_klayout(["-rd", f"root={ROOT}", "-r", str(script)], tmp_path)
    found = dict(line.split() for line in printed.splitlines() if line.strip())
    listed = [case for case in CASES if case.device in ("rppd", "rhigh", "cmim")]
    assert set(found) == {case.name for case in listed}
    for case in listed:
        assert cases.value(case) == pytest.approx(float(found[case.name]), rel=1e-9), case.name


def test_values_by_hand():
    """rhigh 0.5 x 10 um is 1360 Ohm/sq over 10 / 0.46 squares and two heads of 80 Ohm um / 0.5 um,
    and cap_cmim 5 x 5 um is 1.5 fF/um2 and 40 aF/um on the form's 5.01 um sides."""
    assert cases.value(cases.Case("r", "rhigh", 0.5, 10.0)) == pytest.approx(1360 * 10 / 0.46 + 2 * 80 / 0.5)
    assert cases.value(cases.Case("c", "cmim", 5.0, 5.0)) == pytest.approx(1.5e-15 * 5.01 ** 2 + 40e-18 * 4 * 5.01)


def test_a_mos_case_has_no_value():
    with pytest.raises(ValueError, match="a hv_nmos case has no R or C"):
        cases.value(next(case for case in CASES if case.device == "hv_nmos"))


def test_an_unknown_device_has_no_cases():
    with pytest.raises(ValueError, match="no primitive case of device 'npn'"):
        cases.of_device("npn")


# bad inputs

@pytest.mark.parametrize("device, width, length, bends, space, words", [
    ("rppd", 0.45, 10.0, 0, None, "rppd: w 0.45 um is outside the kit's range of 0.5 to 1000 um"),
    ("rhigh", 0.5, 0.9, 0, None, "rhigh: l 0.9 um is outside the kit's range of 0.96 to 1000 um"),
    ("rppd", 1.002, 10.0, 0, None, "rppd: w 1.002 um is off the 5 nm grid"),
    ("rhigh", 1.0, 10.003, 0, None, "rhigh: l 10.003 um is off the 5 nm grid"),
    ("rppd", 1.0, 10.0, -1, None, "rppd: b must be a whole number from 0 to 100, not -1"),
    ("rhigh", 1.0, 10.0, 1.5, None, "rhigh: b must be a whole number from 0 to 100, not 1.5"),
    ("rppd", 1.0, 10.0, 1, 0.15, "rppd: ps 0.15 um is outside the kit's range of 0.18 to 9.99 um"),
    ("rppd", 1.0, 10.0, 2, 0.4, "rppd: with an even b of 2, ps must be below 0.4 um, not 0.4 um"),
])
def test_resistor_sizes_outside_the_kit_are_refused(device, width, length, bends, space, words):
    layout = db.Layout()
    with pytest.raises(ValueError, match=re.escape(words)):
        primitives.resistor(layout, device, width, length, bends, space)
    assert layout.cells() == 0


@pytest.mark.parametrize("width, length, words", [
    (1.1, 5.0, "cap_cmim: w 1.1 um is outside the kit's range of 1.14 to 1000 um"),
    (5.0, 1001.0, "cap_cmim: l 1001 um is outside the kit's range of 1.14 to 1000 um"),
    (5.0, 5.001, "cap_cmim: l 5.001 um is off the 5 nm grid"),
])
def test_capacitor_sizes_outside_the_kit_are_refused(width, length, words):
    layout = db.Layout()
    with pytest.raises(ValueError, match=re.escape(words)):
        primitives.cmim(layout, width, length)
    assert layout.cells() == 0


def test_a_width_at_the_minimum_passes_and_one_grid_step_below_fails():
    primitives.check_range("rppd", "w", 0.5, 0.5, 1000)
    with pytest.raises(ValueError):
        primitives.check_range("rppd", "w", 0.495, 0.5, 1000)


def test_an_unknown_resistor_is_refused():
    with pytest.raises(ValueError, match="unknown resistor 'rsil'"):
        primitives.resistor(db.Layout(), "rsil", 1.0, 10.0)


# kit names

def test_a_kit_that_does_not_exist_is_named():
    with pytest.raises(KitError, match="there is no process kit nokit under PDK_ROOT"):
        kit_folder("nokit")
    with pytest.raises(KitError, match="nokit"):
        setting("rppd_minW", kit="nokit")


def write_cases(folder, kit, pdk_root):
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout",
                       TMPDIR=str(folder), PDK_ROOT=str(pdk_root))
    return subprocess.run(["klayout", "-zz", "-rd", f"output={folder / 'cases'}", "-rd", f"kit={kit}", "-r",
                           str(WRITER)], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def test_writer_refuses_a_kit_that_does_not_exist(tmp_path):
    done = write_cases(tmp_path, "nokit", os.environ["PDK_ROOT"])
    assert done.returncode != 0
    assert "there is no process kit nokit under PDK_ROOT" in done.stderr
    assert not list((tmp_path / "cases").iterdir())


def test_writer_refuses_a_kit_whose_pcells_klayout_did_not_load(tmp_path):
    """A folder named nokit under PDK_ROOT, while KLayout's PCells come from the kit we draw for."""
    (tmp_path / "root" / "nokit").mkdir(parents=True)
    done = write_cases(tmp_path, "nokit", tmp_path / "root")
    assert done.returncode != 0
    assert "which is not in the kit nokit" in done.stderr
    assert not list((tmp_path / "cases").iterdir())


def test_without_pdk_root_no_kit_is_found(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit_folder()


def test_a_kit_without_pcell_settings_is_refused(tmp_path, monkeypatch):
    (tmp_path / "emptykit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="no such file, so the PCell settings of emptykit cannot be read"):
        setting("rppd_minW", kit="emptykit")
