import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from cavlet import primitives
from cavlet.driver_pair import BLOCK_WIDTH, STAGES
from cavlet.technology import LAYERS
from conftest import build_cell, labels, run_klayout

ROOT = Path(__file__).resolve().parents[1]
DRAWN = ["Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "NWell", "pSD"]

# one hv_mos drawn with its tap, for the tap test
TAP_SCRIPT = """
import sys
sys.path.insert(0, root)
import pya
from cavlet import primitives
layout = pya.Layout()
layout.dbu = 0.001
for kind in ("nmos", "pmos"):
    mos = primitives.hv_mos(layout, kind, 4.0, 2, tap=True)
    mos.cell.name = kind
    print(kind, *mos.tap)
layout.write(output)
"""


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """driver_pair drawn by the layout build, flattened, in a folder of its own."""
    output, _ = build_cell("driver_pair", tmp_path_factory.mktemp("driver_pair"))
    layout = db.Layout()
    layout.read(str(output))
    top = layout.cell("driver_pair")
    top.flatten(True)
    return layout, top


def region(layout, top, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def test_the_two_chains_are_mirror_images(built):
    layout, top = built
    axis = db.Trans(db.Trans.M90, int(round(BLOCK_WIDTH * 1000)), 0)
    for name in DRAWN:
        shapes = region(layout, top, name)
        assert not shapes.is_empty(), name
        assert (shapes ^ shapes.transformed(axis)).is_empty(), f"{name} is not symmetric about the axis"


def test_every_finger_is_one_gate(built):
    layout, top = built
    gates = region(layout, top, "GatPoly") & region(layout, top, "Activ")
    fingers = sum(nmos_fingers + pmos_fingers for _, nmos_fingers, _, pmos_fingers in STAGES)
    assert gates.count() == 2 * fingers


def test_ports_are_labelled_in_the_top_cell(built):
    layout, top = built
    assert set(labels(layout, top)) == {"CKP", "CKN", "DP", "DN", "VDD", "VSS"}


def test_schematic_has_the_stage_sizes_of_the_layout(tmp_path):
    netlist = tmp_path / "driver_pair.spice"
    done = subprocess.run([str(ROOT / "scripts/netlist.sh"), "driver_pair", str(netlist)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    found = {}
    for name, model, width, length, fingers in re.findall(
            r"(?m)^XM([NP]\d) \S+ \S+ \S+ \S+ (\S+) w=([\d.]+)u l=([\d.]+)u ng=(\d+)", netlist.read_text()):
        found[name] = (model, float(width), float(length), int(fingers))
    expected = {}
    for stage, (nmos_width, nmos_fingers, pmos_width, pmos_fingers) in enumerate(STAGES, 1):
        expected[f"N{stage}"] = ("sg13_hv_nmos", nmos_width, 0.45, nmos_fingers)
        expected[f"P{stage}"] = ("sg13_hv_pmos", pmos_width, 0.40, pmos_fingers)
    assert found == expected


def test_each_device_draws_its_own_tap(tmp_path):
    output = tmp_path / "taps.gds"
    printed = run_klayout(["-rd", f"root={ROOT}", "-rd", f"output={output}", "-r", str(write(tmp_path, TAP_SCRIPT))],
                      tmp_path)
    layout = db.Layout()
    layout.read(str(output))
    for kind, implant in (("nmos", "pSD"), ("pmos", "NWell")):
        left, bottom, right, top = (float(value) for value in re.search(rf"(?m)^{kind} (.*)$", printed)[1].split())
        tap = db.Region(db.Box(*(int(round(value * 1000)) for value in (left, bottom, right, top))))
        cell = layout.cell(kind)
        activ = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).merged()
        assert (tap - activ).is_empty(), f"{kind} tap has no Activ"
        assert (tap - region(layout, cell, implant)).is_empty(), f"{kind} tap is not inside {implant}"
        assert tap.overlapping(region(layout, cell, "Metal1")).count() == 1


def write(folder, text):
    path = folder / "script.py"
    path.write_text(text)
    return path


@pytest.mark.parametrize("kind, width, fingers, length, words", [
    ("nmos", 0.25, 1, 0.45, "finger width 0.25 um is below the kit's minimum of 0.3 um"),
    ("pmos", 12.0, 0, 0.40, "fingers must be a whole number"),
    ("nmos", 10.0, 1, 0.40, "length 0.4 um is outside the kit's range of 0.45 to 10 um"),
    ("pmos", 1.003, 1, 0.40, "off the 5 nm grid"),
    ("nmos", 3.0, 1.5, 0.45, "fingers must be a whole number"),
])
def test_sizes_outside_the_kit_are_refused(kind, width, fingers, length, words):
    layout = db.Layout()
    with pytest.raises(ValueError, match=re.escape(words)):
        primitives.hv_mos(layout, kind, width, fingers, length)
    assert layout.cells() == 0


def test_an_unknown_device_is_refused():
    with pytest.raises(ValueError, match="unknown MOS kind 'lv_nmos'"):
        primitives.hv_mos(db.Layout(), "lv_nmos", 1.0, 1)
