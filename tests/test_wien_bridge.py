import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from cavlet.technology import LAYERS
from cavlet.wien_bridge import matched
from conftest import build_cell, labels

ROOT = Path(__file__).resolve().parents[1]
RISERS = re.compile(r"^wien_bridge: DP ([\d.]+) um, DN ([\d.]+) um of Metal4 from driver output to core input$", re.MULTILINE)
WHOLE = re.compile(r"^wien_bridge: DP ([\d.]+) um, DN ([\d.]+) um from driver output to the resistor array$", re.MULTILINE)
CHANNEL = re.compile(r"^wien_core: DP ([\d.]+) um, DN ([\d.]+) um of channel wire$", re.MULTILINE)
PORTS = ["CKP", "CKN", "OUTP", "OUTN", "VDD", "VSS"]
DIRECTIONS = {"CKP": "in", "CKN": "in", "OUTP": "out", "OUTN": "out", "VDD": "inout", "VSS": "inout"}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """wien_bridge drawn by the layout build into a folder of its own, with what the build printed."""
    output, printed = build_cell("wien_bridge", tmp_path_factory.mktemp("wien_bridge"))
    layout = db.Layout()
    layout.read(str(output))
    return layout, layout.cell("wien_bridge"), printed


def pin_boxes(layout, cell, name):
    boxes = []
    for metal, x, y in labels(layout, cell)[name]:
        for shape in cell.shapes(layout.layer(*LAYERS[f"{metal}.pin"])).each():
            if shape.dbbox().contains(db.DPoint(x, y)):
                boxes.append(shape.dbbox())
    return boxes


def own(layout, cell, name):
    return db.Region(cell.shapes(layout.layer(*LAYERS[name]))).merged()


@pytest.mark.parametrize("pattern", [RISERS, WHOLE], ids=["riser", "whole"])
def test_driver_wires_are_equal(built, pattern):
    _, _, printed = built
    found = pattern.findall(printed)
    assert len(found) == 1
    assert float(found[0][0]) == pytest.approx(float(found[0][1]), abs=0.005)


def test_whole_driver_wire_is_the_riser_and_the_channel(built):
    _, _, printed = built
    (riser, _), = RISERS.findall(printed)
    (whole, _), = WHOLE.findall(printed)
    (channel, _), = CHANNEL.findall(printed)
    assert float(whole) == pytest.approx(float(riser) + float(channel), abs=0.011)


def test_ports_and_probes_are_labelled_in_the_top_cell(built):
    layout, top, _ = built
    assert set(labels(layout, top)) == {*PORTS, "DP", "DN", "XP", "XN"}


@pytest.mark.parametrize("name, edges", [
    ("CKP", {"left"}), ("CKN", {"right"}), ("OUTP", {"bottom"}), ("OUTN", {"bottom"}),
    ("VDD", {"bottom"}), ("VSS", {"bottom"}),
])
def test_pins_sit_on_their_edges(built, name, edges):
    layout, top, _ = built
    outline = top.dbbox()
    found = set()
    for pin in pin_boxes(layout, top, name):
        for edge, touches in (("left", pin.left == outline.left), ("right", pin.right == outline.right),
                              ("bottom", pin.bottom == outline.bottom), ("top", pin.top == outline.top)):
            if touches:
                found.add(edge)
    assert found == edges


def test_ring_and_crossings_are_mirror_images(built):
    """The core's outputs are the only wires of the top cell that leave the axis' symmetry."""
    layout, top, _ = built
    axis = top.dbbox().center().x
    mirror = db.Trans(db.Trans.M90, int(round(2 * axis * 1000)), 0)
    drops = db.Region()
    for name in ("OUTP", "OUTN"):
        for pin in pin_boxes(layout, top, name):
            drops.insert(db.Box(int(round(pin.left * 1000)), top.bbox().bottom, int(round(pin.right * 1000)), top.bbox().top))
    drops += drops.transformed(mirror)
    for name in ("Metal2", "Via2", "Metal3", "Via3", "Metal4"):
        shapes = own(layout, top, name) - drops
        assert not shapes.is_empty(), name
        assert (shapes ^ shapes.transformed(mirror)).is_empty(), f"{name} of the top cell is not symmetric"


def test_drivers_sit_on_the_axis(built):
    layout, top, _ = built
    axis = top.dbbox().center().x
    placed = [instance for instance in top.each_inst() if instance.cell.name == "driver_pair"]
    assert len(placed) == 1
    assert placed[0].dbbox().center().x == pytest.approx(axis, abs=0.001)


def test_schematic_ports_follow_the_symbol(tmp_path):
    netlist = tmp_path / "wien_bridge.spice"
    done = subprocess.run([str(ROOT / "scripts/netlist.sh"), "wien_bridge", str(netlist)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    text = netlist.read_text()
    assert re.search(r"(?im)^\.subckt wien_bridge (.*)$", text)[1].split() == PORTS
    symbol = (ROOT / "xschem/wien_bridge.sym").read_text()
    pins = re.findall(r"name=(\w+) dir=(\w+) sim_pinnumber=(\d+)", symbol)
    assert [name for name, _, _ in sorted(pins, key=lambda pin: int(pin[2]))] == PORTS
    assert {name: direction for name, direction, _ in pins} == DIRECTIONS


def test_equal_wires_pass():
    matched({"DP": 32.05, "DN": 32.051})
    matched({"DP": 32.051, "DN": 32.05})


@pytest.mark.parametrize("lengths", [{"DP": 32.05, "DN": 32.0515}, {"DP": 32.0515, "DN": 32.05}])
def test_unequal_wires_are_refused(lengths):
    with pytest.raises(RuntimeError, match="driver wires differ"):
        matched(lengths)
