import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cavlet.checks.rings import main
from cavlet.technology import LAYERS

ROOT = Path(__file__).resolve().parents[1]

# Test geometry in nm
BODY = db.Box(0, 0, 2000, 10000)
CLEARANCE = 1000
WIDTH = 360
PITCH = 2000
GAP = 5


def frame(inner, width):
    """Four boxes forming a closed frame of the given width around inner."""
    outer = inner.enlarged(width, width)
    return [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]


def cut(boxes):
    """Open the top side of a frame with a gap in its middle."""
    top = boxes[1]
    middle = top.center().x
    left = db.Box(top.left, top.bottom, middle - GAP // 2, top.top)
    right = db.Box(middle + GAP - GAP // 2, top.bottom, top.right, top.top)
    return [boxes[0], left, right, boxes[2], boxes[3]]


def draw(layout, cell, name, boxes):
    shapes = cell.shapes(layout.layer(*LAYERS[name]))
    for box in boxes:
        shapes.insert(box)


def draw_ring(layout, cell, inner, active_gap=False, metal_gap=False):
    active = frame(inner, WIDTH)
    draw(layout, cell, "Activ", cut(active) if active_gap else active)
    draw(layout, cell, "pSD", frame(inner.enlarged(-30, -30), WIDTH + 60))
    draw(layout, cell, "Metal1", cut(active) if metal_gap else active)

    # Contact row along the bottom side
    bottom = inner.bottom - WIDTH + 100
    contacts = [db.Box(x, bottom, x + 160, bottom + 160) for x in range(inner.left, inner.right - 160, 340)]
    draw(layout, cell, "Cont", contacts)


def draw_array(layout, name, rings=1, body=True, **gaps):
    cell = layout.create_cell(name)
    if body:
        draw(layout, cell, "PolyRes", [BODY])
    inner = BODY.enlarged(CLEARANCE, CLEARANCE)
    for _ in range(rings):
        draw_ring(layout, cell, inner, **gaps)
        inner = inner.enlarged(WIDTH + PITCH, WIDTH + PITCH)
    return cell


def write(tmp_path, layout):
    path = tmp_path / "guarded.gds"
    layout.write(str(path))
    return str(path)


def single(tmp_path, **options):
    layout = db.Layout()
    layout.dbu = 0.001
    draw_array(layout, "rppd_array", **options)
    return write(tmp_path, layout)


def pair(tmp_path, open_cell):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for offset, name in enumerate(["array_a", "array_b"]):
        cell = draw_array(layout, name, active_gap=(name == open_cell))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(offset * 20000, 0)))
    return write(tmp_path, layout)


def test_closed_ring_passes(tmp_path, capsys):
    assert main([single(tmp_path), "rppd_array"]) == 0
    assert capsys.readouterr().out == "rppd_array: 1 closed guard ring\n"


@pytest.mark.parametrize("gap", ["active_gap", "metal_gap"])
def test_gap_fails(tmp_path, capsys, gap):
    assert main([single(tmp_path, **{gap: True}), "rppd_array"]) == 1
    assert capsys.readouterr().out == "rppd_array: no closed guard ring\n"


def test_no_ring_fails(tmp_path, capsys):
    assert main([single(tmp_path, rings=0), "rppd_array"]) == 1
    assert "rppd_array: no closed guard ring" in capsys.readouterr().out


@pytest.mark.parametrize("open_cell, closed_cell", [("array_a", "array_b"), ("array_b", "array_a")])
def test_open_ring_named(tmp_path, capsys, open_cell, closed_cell):
    assert main([pair(tmp_path, open_cell), "array_a", "array_b"]) == 1
    out = capsys.readouterr().out
    assert f"{open_cell}: no closed guard ring" in out
    assert f"{closed_cell}: 1 closed guard ring" in out


def test_concentric_rings_counted(tmp_path, capsys):
    assert main([single(tmp_path, rings=2), "rppd_array"]) == 0
    assert capsys.readouterr().out == "rppd_array: 2 closed guard rings\n"


def test_missing_file_fails(tmp_path, capsys):
    path = str(tmp_path / "absent.gds")
    assert main([path, "rppd_array"]) == 2
    assert path in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    assert main([str(path), "rppd_array"]) == 2
    assert str(path) in capsys.readouterr().err


def test_truncated_file_fails(tmp_path, capsys):
    path = Path(single(tmp_path))
    path.write_bytes(path.read_bytes()[:300])
    assert main([str(path), "rppd_array"]) == 2
    assert str(path) in capsys.readouterr().err


def test_unknown_cell_fails(tmp_path, capsys):
    path = single(tmp_path)
    assert main([path, "cmim_array"]) == 2
    assert "cmim_array" in capsys.readouterr().err


def test_cell_without_bodies_fails(tmp_path, capsys):
    path = single(tmp_path, body=False)
    assert main([path, "rppd_array"]) == 2
    assert "no PolyRes" in capsys.readouterr().err


def test_command_line(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "cavlet.checks.rings", single(tmp_path, metal_gap=True), "rppd_array"],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 1
    assert result.stdout == "rppd_array: no closed guard ring\n"


@pytest.mark.xfail(strict=True, reason="miss:rings_metal1_off_tap in signoff/pending, the check counts only "
                                       "the Metal1 that lies on the tap")
def test_metal_closed_beside_the_tap_counts(tmp_path, capsys):
    """A closed tap ring whose Metal1 leaves the tap along its top side and closes above it."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("rppd_array")
    draw(layout, cell, "PolyRes", [BODY])
    inner = BODY.enlarged(CLEARANCE, CLEARANCE)
    active = frame(inner, WIDTH)
    draw(layout, cell, "Activ", active)
    draw(layout, cell, "pSD", frame(inner.enlarged(-30, -30), WIDTH + 60))
    bottom = inner.bottom - WIDTH + 100
    draw(layout, cell, "Cont", [db.Box(x, bottom, x + 160, bottom + 160) for x in range(inner.left, inner.right - 160, 340)])

    # Metal1 on three sides of the tap, and a bar above the top side joined at both corners
    outer = inner.enlarged(WIDTH, WIDTH)
    bar = db.Box(outer.left, outer.top + 500, outer.right, outer.top + 500 + WIDTH)
    corners = [db.Box(outer.left, inner.top, inner.left, bar.top), db.Box(inner.right, inner.top, outer.right, bar.top)]
    draw(layout, cell, "Metal1", [active[0], active[2], active[3], bar] + corners)

    assert main([write(tmp_path, layout), "rppd_array"]) == 0
    assert capsys.readouterr().out == "rppd_array: 1 closed guard ring\n"
