import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cavlet import cmim_array
from cavlet.checks.centroid import LIMIT_NM, judge, main
from cavlet.technology import LAYERS
from conftest import build_cell, run_klayout

ROOT = Path(__file__).resolve().parents[1]

# rppd_array with two units of one row swapped, each chain following its unit.
# chain() refuses a chain that leaves its own units, so CHAINS moves with ROWS.
SWAP_SCRIPT = """
import sys
sys.path.insert(0, root)
import pya
from cavlet import rppd_array

row, first, second = int(row), int(first), int(second)
pattern = list(rppd_array.ROWS[row])
letters = pattern[first], pattern[second]
pattern[first], pattern[second] = letters[1], letters[0]
rows = list(rppd_array.ROWS)
rows[row] = "".join(pattern)
rppd_array.ROWS = tuple(rows)
for letter, moved, to in ((letters[0], first, second), (letters[1], second, first)):
    orders = [list(order) for order in rppd_array.CHAINS[letter]]
    orders[row][orders[row].index(moved)] = to
    rppd_array.CHAINS[letter] = tuple(tuple(order) for order in orders)

layout = pya.Layout()
layout.dbu = 0.001
rppd_array.build(layout)
layout.write(output)
"""

# cmim_array with the halves of its first two active columns exchanged
HALVES_SCRIPT = """
import sys
sys.path.insert(0, root)
import pya
from cavlet import cmim_array

halves = cmim_array.HALVES
layout = pya.Layout()
layout.dbu = 0.001
cmim_array.build(layout, halves=halves[1] + halves[0] + halves[2:])
layout.write(output)
"""


def build(folder, cell):
    return build_cell(cell, folder)[0]


def build_variant(folder, script, **values):
    path = folder / "variant.py"
    path.write_text(script)
    output = folder / "variant.gds"
    settings = [item for name, value in values.items() for item in ("-rd", f"{name}={value}")]
    run_klayout(["-rd", f"root={ROOT}", "-rd", f"output={output}", *settings, "-r", str(path)], folder)
    return output


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Both arrays drawn by the layout build, each in a folder of its own."""
    return {cell: build(tmp_path_factory.mktemp(cell), cell) for cell in ("rppd_array", "cmim_array")}


def edited(drawn, cell, tmp_path, change):
    """A copy of a drawn array after change(layout, cell) has edited it."""
    layout = db.Layout()
    layout.read(str(drawn[cell]))
    change(layout, layout.cell(cell))
    output = tmp_path / f"{cell}.gds"
    layout.write(str(output))
    return str(output)


def grid(place):
    return round(place.x, 3), round(place.y, 3)


def delete_units(cell, keep):
    """Delete the unit instances whose place in um, rounded to the nm grid, keep() refuses."""
    doomed = [instance for instance in cell.each_inst() if not keep(grid(instance.dcplx_trans.disp))]
    for instance in doomed:
        instance.delete()
    return len(doomed)


def run(path, cell, capsys):
    status = main([str(path), cell])
    out, err = capsys.readouterr()
    return status, out.splitlines(), err


def test_drawn_rppd_array_passes(drawn, capsys):
    status, lines, _ = run(drawn["rppd_array"], "rppd_array", capsys)
    assert status == 0
    assert lines == [
        "rppd_array: RSP centroid 0.0 nm from the centre (+0.0, +0.0 nm), 8 units, 2 dummies beside them",
        "rppd_array: RPP centroid 0.0 nm from the centre (+0.0, +0.0 nm), 8 units, 0 dummies beside them",
        "rppd_array: RSN centroid 0.0 nm from the centre (+0.0, +0.0 nm), 8 units, 0 dummies beside them",
        "rppd_array: RPN centroid 0.0 nm from the centre (+0.0, +0.0 nm), 8 units, 2 dummies beside them",
        "rppd_array: 4 dummies, largest centroid offset 0.0 nm (RSP), limit 10 nm",
    ]


def test_drawn_cmim_array_passes(drawn, capsys):
    status, lines, _ = run(drawn["cmim_array"], "cmim_array", capsys)
    assert status == 0
    assert len(lines) == 5
    for name in ("CSP", "CPP", "CSN", "CPN"):
        assert any(line.startswith(f"cmim_array: {name} centroid 0.0 nm from the centre (+0.0, +0.0 nm), 16 units,")
                   for line in lines)
    assert lines[-1] == "cmim_array: 36 dummies, largest centroid offset 0.0 nm (CSP), limit 10 nm"


@pytest.mark.parametrize("row, moved", [(0, ("RSP", "RPP")), (1, ("RPN", "RSN"))])
def test_swapped_units_fail(tmp_path, capsys, row, moved):
    """The first two units of a row: A with B in the upper row, D with C in the lower one."""
    status, lines, _ = run(build_variant(tmp_path, SWAP_SCRIPT, row=row, first=0, second=1), "rppd_array", capsys)
    assert status == 1
    failed = [line for line in lines if "more than" in line]
    assert sorted(failed) == sorted(f"rppd_array: {name} centroid is more than 10 nm from the centre" for name in moved)

    # one pitch of 2.9 um over 8 units
    for name in moved:
        assert any(line.startswith(f"rppd_array: {name} centroid 362.5 nm from the centre") for line in lines)


def test_cmim_columns_of_swapped_halves_fail(tmp_path, capsys):
    status, lines, _ = run(build_variant(tmp_path, HALVES_SCRIPT), "cmim_array", capsys)
    assert status == 1
    assert sum("more than" in line for line in lines) == 4


def test_rppd_array_without_dummies_fails(drawn, tmp_path, capsys):
    def change(layout, cell):
        columns = sorted({instance.dcplx_trans.disp.x for instance in cell.each_inst()})
        ends = (round(columns[0], 3), round(columns[-1], 3))
        assert delete_units(cell, lambda place: place[0] not in ends) == 4

    status, lines, _ = run(edited(drawn, "rppd_array", tmp_path, change), "rppd_array", capsys)
    assert status == 1
    assert "rppd_array: 0 dummies, largest centroid offset 0.0 nm (RSP), limit 10 nm" in lines
    assert lines[-4:] == [
        "rppd_array: RSP unit in row 1, column 1 has no unit to its left",
        "rppd_array: RSP unit in row 1, column 16 has no unit to its right",
        "rppd_array: RPN unit in row 2, column 1 has no unit to its left",
        "rppd_array: RPN unit in row 2, column 16 has no unit to its right",
    ]


def test_cmim_array_without_one_dummy_fails(drawn, tmp_path, capsys):
    """The dummy left of the third row from the top, whose neighbour is a C_sP unit."""
    def change(layout, cell):
        assert delete_units(cell, lambda place: place != (0, round(6 * cmim_array.PITCH, 3))) == 1

    status, lines, _ = run(edited(drawn, "cmim_array", tmp_path, change), "cmim_array", capsys)
    assert status == 1
    assert "cmim_array: 35 dummies, largest centroid offset 0.0 nm (CSP), limit 10 nm" in lines
    assert lines[-1] == "cmim_array: CSP unit in row 3, column 1 has no unit to its left"


def test_cmim_array_without_its_dummy_ring_fails(drawn, tmp_path, capsys):
    edge = round(9 * cmim_array.PITCH, 3)

    def change(layout, cell):
        assert delete_units(cell, lambda place: place[0] not in (0, edge) and place[1] not in (0, edge)) == 36

    status, lines, _ = run(edited(drawn, "cmim_array", tmp_path, change), "cmim_array", capsys)
    assert status == 1
    assert sum("has no unit" in line for line in lines) == 32


def test_missing_file_fails(tmp_path, capsys):
    path = tmp_path / "absent.gds"
    status, _, err = run(path, "rppd_array", capsys)
    assert status == 2
    assert f"{path}: no such file" in err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(2).randbytes(4096))
    status, _, err = run(path, "rppd_array", capsys)
    assert status == 2
    assert f"{path}: not a GDS file" in err


def test_truncated_file_fails(drawn, tmp_path, capsys):
    path = tmp_path / "truncated.gds"
    path.write_bytes(drawn["rppd_array"].read_bytes()[:2000])
    status, _, err = run(path, "rppd_array", capsys)
    assert status == 2
    assert f"{path}: cannot read GDS" in err


def test_missing_cell_fails(drawn, capsys):
    status, _, err = run(drawn["cmim_array"], "rppd_array", capsys)
    assert status == 2
    assert "no cell named rppd_array" in err


def test_cell_without_a_rule_fails(drawn, capsys):
    status, _, err = run(drawn["rppd_array"], "rppd_b0_l30p59u_ps0p18u_w2u", capsys)
    assert status == 2
    assert "no array rule for cell" in err


def test_array_without_units_fails(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("rppd_array")
    cell.shapes(layout.layer(*LAYERS["Metal1"])).insert(db.Box(0, 0, 2000, 2000))
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    status, _, err = run(path, "rppd_array", capsys)
    assert status == 2
    assert "rppd_array has no PolyRes units" in err


def test_flattened_array_fails(drawn, tmp_path, capsys):
    path = edited(drawn, "rppd_array", tmp_path, lambda layout, cell: cell.flatten(-1, True))
    status, _, err = run(path, "rppd_array", capsys)
    assert status == 2
    assert "PolyRes drawn in the array cell itself" in err


def test_broken_chain_fails(drawn, tmp_path, capsys):
    def change(layout, cell):
        shapes = cell.shapes(layout.layer(*LAYERS["Via1"]))
        shapes.erase(next(iter(shapes.each())))

    status, _, err = run(edited(drawn, "rppd_array", tmp_path, change), "rppd_array", capsys)
    assert status == 2
    assert "cannot be traced" in err


def test_floating_top_plate_fails(drawn, tmp_path, capsys):
    """The TopVia2 cuts of the unit in the third row from the top, first column, taken out."""
    corner = db.DPoint(cmim_array.PITCH, 6 * cmim_array.PITCH)
    unit = db.DBox(corner, corner + db.DVector(cmim_array.SIZE, cmim_array.SIZE))

    def change(layout, cell):
        shapes = cell.shapes(layout.layer(*LAYERS["TopVia2"]))
        cuts = [shape for shape in shapes.each() if unit.contains(shape.dbbox().center())]
        assert cuts
        for shape in cuts:
            shapes.erase(shape)

    status, _, err = run(edited(drawn, "cmim_array", tmp_path, change), "cmim_array", capsys)
    assert status == 2
    assert "has its top plate on no capacitor" in err


@pytest.mark.parametrize("owners", [("A", "B"), ("B", "A")])
def test_limit(owners):
    """Centroids in nm about the origin. 6, 8 lies exactly 10 nm out."""
    first, second = owners
    offsets, distances, largest, failed = judge({first: (6.0, 8.0), second: (0.0, 3.0)}, (0.0, 0.0))
    assert distances[first] == LIMIT_NM
    assert (largest, failed) == (first, [])

    _, distances, largest, failed = judge({first: (3.0, 4.0), second: (6.0, 8.01)}, (0.0, 0.0))
    assert distances[second] > LIMIT_NM
    assert (largest, failed) == (second, [second])


def test_command_line(drawn):
    done = subprocess.run([sys.executable, "-m", "cavlet.checks.centroid", str(drawn["rppd_array"]), "rppd_array"],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == "rppd_array: 4 dummies, largest centroid offset 0.0 nm (RSP), limit 10 nm"
