import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from cavlet.wien_core import PAIRS, TERMINALS, Router
from conftest import build_cell, labels

ROOT = Path(__file__).resolve().parents[1]
LENGTHS = re.compile(r"^wien_core: (\w+) ([\d.]+) um, (\w+) ([\d.]+) um of channel wire$", re.MULTILINE)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """wien_core drawn by the layout build into a folder of its own, with what the build printed."""
    return build_cell("wien_core", tmp_path_factory.mktemp("wien_core"))


def test_both_halves_get_the_same_channel_wire(built):
    _, printed = built
    found = {(one, two): (float(first), float(second)) for one, first, two, second in LENGTHS.findall(printed)}
    assert sorted(found) == sorted(PAIRS)
    for pair, (first, second) in found.items():
        assert first == pytest.approx(second, abs=0.005), pair


def test_ports_and_probes_are_labelled_in_the_top_cell(built):
    gds, _ = built
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("wien_core")
    assert set(labels(layout, top)) == {"DP", "DN", "OUTP", "OUTN", "VSS", "XP", "XN"}


def test_schematic_joins_the_resistor_ends_that_the_layout_joins(tmp_path):
    """LVS merges each chain of units into one resistor and cannot tell its ends apart, so we compare them here."""
    netlist = tmp_path / "wien_core.spice"
    done = subprocess.run([str(ROOT / "scripts/netlist.sh"), "wien_core", str(netlist)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    text = netlist.read_text()
    ports = re.search(r"(?im)^\.subckt rppd_array (.*)$", text)[1].split()
    nodes = re.search(r"(?im)^xres (.*) rppd_array$", text)[1].split()
    joined = dict(zip(ports, nodes))
    assert {net: joined[end] for net, end in TERMINALS.items()} == {net: net for net in TERMINALS}


def test_router_refuses_a_slanted_segment():
    layout = db.Layout()
    layout.dbu = 0.001
    router = Router(layout.create_cell("top"))
    with pytest.raises(ValueError):
        router.path("XP", [(0.0, 0.0), (1.0, 1.0)])


def test_router_adds_up_the_length_of_every_segment():
    layout = db.Layout()
    layout.dbu = 0.001
    router = Router(layout.create_cell("top"))
    router.path("MP", [(0.0, 10.0), (0.0, 4.0), (7.5, 4.0), (7.5, 0.0)])
    router.path("MN", [(0.0, 10.0), (0.0, 0.0)])
    assert router.length == {"MP": 17.5, "MN": 10.0}
