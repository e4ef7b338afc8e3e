import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from cavlet.checks import mirror
from cavlet.checks.mirror import EXCEPTIONS, Mismatch, largest, main
from cavlet.technology import LAYERS, kit_layer_names
from conftest import build_cell

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "vdd_strap_right_open.patch"
CELL = "wien_bridge"

# Half the sum of the ring's outer edges at -10 and 230.16 um
AXIS = "x = 110.08 um"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """wien_bridge drawn once by the layout build."""
    return build_cell(CELL, tmp_path_factory.mktemp(CELL))[0]


def edited(drawn, tmp_path, change, cell=CELL):
    """A copy of the drawn block after change(layout, cell) has edited the named cell."""
    layout = db.Layout()
    layout.read(str(drawn))
    change(layout, layout.cell(cell))
    output = tmp_path / f"{CELL}.gds"
    layout.write(str(output))
    return output


def run(path, capsys):
    status = main([str(path)])
    out, err = capsys.readouterr()
    return status, out.splitlines(), err


def differs_on(*layers):
    return f"mirror: {CELL} differs from its mirror image about {AXIS} on {', '.join(layers)}"


def shapes(layout, cell, name):
    return cell.shapes(layout.layer(*LAYERS[name]))


def label(layout, cell, metal, net, side="left"):
    """The label of net on metal on one side of the cell's own axis."""
    axis = cell.bbox().center().x
    found = [shape for shape in shapes(layout, cell, f"{metal}.label").each()
             if shape.is_text() and shape.text_string == net and (shape.bbox().center().x < axis) == (side == "left")]
    assert len(found) == 1
    return found[0]


def under(layout, cell, name, point):
    """The one shape on the named layer that holds point."""
    found = [shape for shape in shapes(layout, cell, name).each() if shape.bbox().contains(point)]
    assert len(found) == 1
    return found[0]


def strap(layout, top, metal, side="left"):
    """The top cell's supply strap on metal from the ring in to the driver pair, on one side of the axis."""
    drivers = next(instance for instance in top.each_inst() if instance.cell.name == "driver_pair").bbox()
    axis = top.bbox().center().x
    edge = drivers.left if side == "left" else drivers.right
    found = [shape for shape in shapes(layout, top, metal).each()
             if shape.bbox().overlaps(drivers) and shape.bbox().left < edge < shape.bbox().right
             and (shape.bbox().center().x < axis) == (side == "left")]
    assert len(found) == 1
    return found[0]


def piece(layout, cell, metal, net, side="left"):
    """Where net enters on metal: in the top cell the supply strap in from the ring, in the driver pair the wire
    under its label."""
    if cell.name == CELL:
        return strap(layout, cell, metal, side)
    return under(layout, cell, metal, label(layout, cell, metal, net, side).bbox().center())


def output_drop(layout, top, net):
    return under(layout, top, "Metal4", label(layout, top, "Metal4", net, "right").bbox().center()).bbox()


def test_drawn_block_is_its_own_mirror_image(drawn, capsys):
    status, lines, err = run(drawn, capsys)
    assert status == 0
    assert lines == [
        f"mirror: {CELL} is its own mirror image about {AXIS}",
        f"mirror: listed exception 'output drops': {EXCEPTIONS[0].reason}",
    ]
    assert err == ""


def test_command_line(drawn):
    done = subprocess.run([sys.executable, "-m", "cavlet.checks.mirror", str(drawn)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0] == f"mirror: {CELL} is its own mirror image about {AXIS}"


# one side changed

@pytest.mark.parametrize("cell, metal, net, shift", [
    (CELL, "Metal2", "VDD", (5, 0)),
    (CELL, "Metal2", "VDD", (0, 5)),
    (CELL, "Metal3", "VSS", (5, 0)),
    (CELL, "Metal3", "VSS", (0, 5)),
    ("driver_pair", "Metal2", "CKP", (5, 0)),
    ("driver_pair", "Metal2", "CKP", (0, -5)),
])
def test_shape_moved_five_nanometres_fails(drawn, tmp_path, capsys, cell, metal, net, shift):
    def change(layout, edited_cell):
        shapes(layout, edited_cell, metal).transform(piece(layout, edited_cell, metal, net), db.Trans(*shift))

    status, lines, _ = run(edited(drawn, tmp_path, change, cell), capsys)
    assert status == 1
    assert lines[0] == differs_on(metal)
    assert lines[1].startswith(f"mirror: largest, {metal}: a shape of ")


@pytest.mark.parametrize("cell, metal, net", [(CELL, "Metal3", "VSS"), ("driver_pair", "Metal2", "CKP")])
def test_shape_deleted_on_one_side_fails(drawn, tmp_path, capsys, cell, metal, net):
    def change(layout, edited_cell):
        shapes(layout, edited_cell, metal).erase(piece(layout, edited_cell, metal, net))

    status, lines, _ = run(edited(drawn, tmp_path, change, cell), capsys)
    assert status == 1
    assert lines[0] == differs_on(metal)


@pytest.mark.parametrize("cell, metal, net, shift", [
    (CELL, "Metal4", "CKP", (5, 0)),
    (CELL, "Metal4", "CKP", (0, 5)),
    ("driver_pair", "Metal2", "DP", (5, 0)),
])
def test_label_moved_on_one_side_fails(drawn, tmp_path, capsys, cell, metal, net, shift):
    def change(layout, edited_cell):
        shapes(layout, edited_cell, f"{metal}.label").transform(label(layout, edited_cell, metal, net), db.Trans(*shift))

    status, lines, _ = run(edited(drawn, tmp_path, change, cell), capsys)
    assert status == 1
    assert lines[0] == differs_on(f"{metal}.label")

    # the moved label and the one across the axis that lost its image
    assert sum(line.startswith(f"  {metal}.label: a label at ") for line in lines) == 2


def test_driver_pair_moved_five_nanometres_fails(drawn, tmp_path, capsys):
    def change(layout, top):
        instance = next(instance for instance in top.each_inst() if instance.cell.name == "driver_pair")
        instance.transform(db.Trans(5, 0))

    status, lines, _ = run(edited(drawn, tmp_path, change), capsys)
    assert status == 1
    assert lines[0].startswith(differs_on())
    assert {"Metal2", "Metal3", "driver_pair box"} <= set(lines[0].removeprefix(differs_on()).split(", "))


def test_wien_core_moved_five_nanometres_fails(drawn, tmp_path, capsys):
    def change(layout, top):
        instance = next(instance for instance in top.each_inst() if instance.cell.name == "wien_core")
        instance.transform(db.Trans(5, 0))

    status, lines, _ = run(edited(drawn, tmp_path, change), capsys)
    assert status == 1
    assert lines[0] == differs_on("cmim_array box", "rppd_array box", "wien_core box")


# listed exception

def test_output_drops_fail_without_their_exception(drawn, capsys, monkeypatch):
    monkeypatch.setattr(mirror, "EXCEPTIONS", ())
    status, lines, _ = run(drawn, capsys)
    assert status == 1
    assert lines[0] == differs_on("Metal4", "Metal4.label", "Metal4.pin")


def test_metal4_shape_away_from_the_drops_fails(drawn, tmp_path, capsys):
    def change(layout, top):
        shapes(layout, top, "Metal4").insert(output_drop(layout, top, "OUTN").moved(db.Vector(-40000, 0)))

    status, lines, _ = run(edited(drawn, tmp_path, change), capsys)
    assert status == 1
    assert lines[0] == differs_on("Metal4")
    assert lines[1] == ("mirror: largest, Metal4: a shape of 1.000 x 17.150 um at (79.73, -126.05; 80.73, -108.9) um "
                        "has no mirror image")


def test_metal4_at_the_mirror_place_of_a_drop_fails(drawn, tmp_path, capsys):
    def change(layout, top):
        drop = output_drop(layout, top, "OUTN")
        axis2 = top.bbox().left + top.bbox().right
        shapes(layout, top, "Metal4").insert(db.Box(axis2 - drop.right, drop.bottom, axis2 - drop.left, drop.top))

    status, lines, _ = run(edited(drawn, tmp_path, change), capsys)
    assert status == 1
    assert lines[0] == differs_on("Metal4")


@pytest.mark.parametrize("layer", ["Metal3", "Via3", "Metal5"])
def test_shape_under_an_output_drop_fails(drawn, tmp_path, capsys, layer):
    def change(layout, top):
        shapes(layout, top, layer).insert(output_drop(layout, top, "OUTP"))

    status, lines, _ = run(edited(drawn, tmp_path, change), capsys)
    assert status == 1
    assert lines[0] == differs_on(layer)


@pytest.mark.parametrize("net", ["OUTP", "OUTN"])
def test_block_without_an_output_label_cannot_run(drawn, tmp_path, capsys, net):
    def change(layout, top):
        shapes(layout, top, "Metal4.label").erase(label(layout, top, "Metal4", net, "right"))

    status, lines, err = run(edited(drawn, tmp_path, change), capsys)
    assert status == 2
    assert lines == []
    assert "the listed exception 'output drops' needs the labels OUTP, OUTN once each, and found" in err
    assert f"{net} 0 times" in err


def test_output_label_given_twice_cannot_run(drawn, tmp_path, capsys):
    def change(layout, top):
        label(layout, top, "Metal4", "OUTN", "right").text_string = "OUTP"

    status, _, err = run(edited(drawn, tmp_path, change), capsys)
    assert status == 2
    assert "the listed exception 'output drops'" in err


def test_metal4_joining_the_output_drops_fails(drawn, tmp_path, capsys):
    def change(layout, top):
        outn, outp = output_drop(layout, top, "OUTN"), output_drop(layout, top, "OUTP")
        shapes(layout, top, "Metal4").insert(db.Box(outn.right, outn.bottom + 5000, outp.left, outn.bottom + 6000))

    status, lines, _ = run(edited(drawn, tmp_path, change), capsys)
    assert status == 1
    assert lines[0] == differs_on("Metal4")


# largest mismatch

SMALL = Mismatch("Metal2", (20.0, 20.0, 21.0, 21.0), 1.0)
LARGE = Mismatch("Metal3", (40.0, 40.0, 42.0, 42.0), 4.0)


@pytest.mark.parametrize("mismatches", [[SMALL, LARGE], [LARGE, SMALL]])
def test_largest_mismatch_whichever_comes_first(mismatches):
    assert largest(mismatches) is LARGE


def test_largest_of_equal_mismatches_is_the_first():
    other = Mismatch("Metal4", (60.0, 60.0, 61.0, 61.0), 1.0)
    assert largest([SMALL, other]) is SMALL
    assert largest([other, SMALL]) is other


@pytest.mark.parametrize("sides", [(2000, 4000), (4000, 2000)])
def test_largest_extra_shape_reported(drawn, tmp_path, capsys, sides):
    """Squares left of the axis where neither side has Metal2 or Metal3, listed Metal2 first."""
    def change(layout, top):
        for metal, side, y in zip(("Metal2", "Metal3"), sides, (40000, 20000)):
            shapes(layout, top, metal).insert(db.Box(20000, y, 20000 + side, y + side))

    status, lines, _ = run(edited(drawn, tmp_path, change), capsys)
    assert status == 1
    assert lines[0] == differs_on("Metal2", "Metal3")
    bigger = "Metal2" if sides[0] > sides[1] else "Metal3"
    assert lines[1].startswith(f"mirror: largest, {bigger}: a shape of 4.000 x 4.000 um at ")

    # each square, and the empty place of its mirror image
    assert len(lines) == 2 + 4


# input the check cannot use

@pytest.mark.parametrize("content, message", [
    (None, "no such file"),
    (b"", "not a GDS file"),
    (b"wien_bridge 240.16 x 356.21 um\n", "not a GDS file"),
])
def test_unreadable_file_cannot_run(tmp_path, capsys, content, message):
    path = tmp_path / f"{CELL}.gds"
    if content is not None:
        path.write_bytes(content)
    status, lines, err = run(path, capsys)
    assert status == 2
    assert lines == []
    assert f"mirror: error: {path}: {message}" in err


def test_truncated_file_cannot_run(drawn, tmp_path, capsys):
    path = tmp_path / f"{CELL}.gds"
    path.write_bytes(drawn.read_bytes()[:2000])
    status, _, err = run(path, capsys)
    assert status == 2
    assert f"{path}: cannot read GDS" in err


def test_layout_without_the_block_cannot_run(drawn, tmp_path, capsys):
    def change(layout, top):
        top.name = "wien_bridge_old"

    path = edited(drawn, tmp_path, change)
    status, _, err = run(path, capsys)
    assert status == 2
    assert f"{path}: no cell named {CELL}" in err


def test_layer_unknown_to_the_kit_cannot_run(drawn, tmp_path, capsys):
    def change(layout, top):
        top.shapes(layout.layer(255, 77)).insert(db.Box(20000, 20000, 22000, 22000))

    path = edited(drawn, tmp_path, change)
    status, _, err = run(path, capsys)
    assert status == 2
    assert f"{path}: layer 255/77 is not a layer of the kit" in err


def test_check_without_the_kit_cannot_run(drawn, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    status, _, err = run(drawn, capsys)
    assert status == 2
    assert "PDK_ROOT is not set" in err


def test_kit_layer_table_is_left_as_read(drawn, capsys):
    table = dict(kit_layer_names())
    run(drawn, capsys)
    assert kit_layer_names() == table


def test_label_on_the_text_layer_on_one_side_fails(drawn, tmp_path, capsys):
    def change(layout, top):
        shapes(layout, top, "TEXT").insert(db.Text("XP", db.Trans(20000, 20000)))

    status, lines, _ = run(edited(drawn, tmp_path, change), capsys)
    assert status == 1
    assert lines[0] == differs_on("TEXT")


def test_block_with_labels_on_the_kits_metal4_label_layer_is_checked(drawn, tmp_path, capsys):
    """Two labels on 50/1, one the other's mirror image."""
    def change(layout, top):
        axis = top.bbox().center().x
        for x in (axis - 10000, axis + 10000):
            top.shapes(layout.layer(50, 1)).insert(db.Text("XP", db.Trans(x, 0)))

    status, lines, _ = run(edited(drawn, tmp_path, change), capsys)
    assert status == 0
    assert lines[0] == f"mirror: {CELL} is its own mirror image about {AXIS}"


# planted fault

def test_fault_patch_applies(tmp_path):
    assert FAULT.read_text().splitlines()[0].startswith(
        "Deliberate test bug, planted by the fault vdd_strap_right_open:")
    (tmp_path / "cavlet").mkdir()
    shutil.copyfile(ROOT / "cavlet" / "wien_bridge.py", tmp_path / "cavlet" / "wien_bridge.py")
    done = subprocess.run(["git", "apply", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert 'if name != "VDD":' in (tmp_path / "cavlet" / "wien_bridge.py").read_text()


def test_right_vdd_strap_left_out_fails_as_signoff_says(drawn, tmp_path, capsys):
    """The fault's effect drawn by hand: the top-cell Metal2 strap from the driver pair to the ring on the right."""
    faults = tomllib.loads((ROOT / "signoff" / "wien_bridge.toml").read_text())["fault"]
    says = next(fault["says"] for fault in faults if fault["name"] == "vdd_strap_right_open")

    def change(layout, top):
        shapes(layout, top, "Metal2").erase(piece(layout, top, "Metal2", "VDD", "right"))

    status, lines, _ = run(edited(drawn, tmp_path, change), capsys)
    assert status == 1
    assert lines[0] == says
