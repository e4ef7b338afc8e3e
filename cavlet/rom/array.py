"""The 8 x 8 bitcell array, with a Via1 wherever the contents file holds a 0.

Rows come in mirrored pairs that share a VSS rail. Bit line c runs on Metal2
over the drains of column c and rises on into the channel above the array.
Each word line leaves the array on its left and rises on a Metal2 column of
its own, so every pin of the array sits on its top edge, on Metal2 or, through
a Via2 and a Via3, on Metal4.
"""

import dataclasses

from cavlet.rom import bitcell as bitcell_cell
from cavlet.rom import contents
from cavlet.structures import box, square
from cavlet.technology import RULES

ROWS = 8
COLUMNS = 8
LINE = 0.22
COLUMN_PITCH = 0.5
STRAP_WIDTH = 0.5
TOP_MARGIN = 1.0
# Metal3 landing between Via2 and Via3, tall enough for the Metal3 area (M3.d)
PAD = (0.26, 0.6)


@dataclasses.dataclass
class Array:
    """The array cell with its pins, as {net: [(metal, box)]} in its own um, and its extent."""

    cell: object
    pins: dict
    left: float
    width: float
    height: float


def row_origin(row, pitch):
    """The device origin's y of a row, and whether the row is drawn upside down."""
    pair, upper = divmod(row, 2)
    base = pair * 2 * pitch
    if upper:
        return base + 2 * pitch - bitcell_cell.RAIL_TO_ACTIV, True
    return base + bitcell_cell.RAIL_TO_ACTIV, False


def column_pin(cell, x, top, pin_metal):
    """The pin of a Metal2 column that ends at the top edge, and the column's upper end."""
    if pin_metal == "Metal2":
        return (x - LINE / 2, top - 0.5, x + LINE / 2, top), top
    y = top - 0.6
    square(cell, "Via2", x, y, RULES["Vn.a"])
    box(cell, "Metal3", x - PAD[0] / 2, y - PAD[1] / 2, x + PAD[0] / 2, y + PAD[1] / 2)
    square(cell, "Via3", x, y, RULES["Vn.a"])
    box(cell, "Metal4", x - LINE / 2, y - 0.145, x + LINE / 2, top)
    return (x - LINE / 2, top - 0.5, x + LINE / 2, top), y + 0.145


def build(layout, values, width=0.3, length=0.45, pin_metal="Metal2"):
    """The array for sixteen 4-bit values, in address order, with bitcells of this nmos size in um."""
    if pin_metal not in ("Metal2", "Metal4"):
        raise ValueError(f"pins go on Metal2 or Metal4, not {pin_metal}")
    bitcell = bitcell_cell.build(layout, width, length)
    cell = layout.create_cell("rom_array")
    pitch = bitcell_cell.height(width)
    via_set = set(contents.vias(values))
    top_rail = ROWS * pitch
    span = COLUMNS * bitcell_cell.WIDTH
    stub_left = -COLUMN_PITCH * (ROWS + 0.5)
    top = top_rail + bitcell_cell.RAIL_WIDTH / 2 + TOP_MARGIN
    pins = {}

    # cells and vias
    for row in range(ROWS):
        y, mirrored = row_origin(row, pitch)
        for column in range(COLUMNS):
            x = column * bitcell_cell.WIDTH
            bitcell_cell.place(cell, bitcell, x, y, mirrored)
            if (row, column) in via_set:
                drain = bitcell.drain
                middle = (drain[1] + drain[3]) / 2
                square(cell, "Via1", x + bitcell.drain_x, y - middle if mirrored else y + middle, RULES["V1.a"])

    # bit lines
    for column in range(COLUMNS):
        x = column * bitcell_cell.WIDTH + bitcell.drain_x
        shape, end = column_pin(cell, x, top, pin_metal)
        box(cell, "Metal2", x - LINE / 2, -0.3, x + LINE / 2, end)
        pins[f"BL[{column}]"] = [(pin_metal, shape)]

    # word lines out to their columns
    for row in range(ROWS):
        y, mirrored = row_origin(row, pitch)
        middle = (bitcell.word_line[1] + bitcell.word_line[3]) / 2
        line_y = y - middle if mirrored else y + middle
        x = stub_left + COLUMN_PITCH * (ROWS - 1 - row)
        half = (bitcell.word_line[3] - bitcell.word_line[1]) / 2
        box(cell, "Metal1", x - 0.145, line_y - half, 0, line_y + half)
        square(cell, "Via1", x, line_y, RULES["V1.a"])
        shape, end = column_pin(cell, x, top, pin_metal)
        box(cell, "Metal2", x - LINE / 2, line_y - 0.145, x + LINE / 2, end)
        pins[f"WL[{row}]"] = [(pin_metal, shape)]

    # VSS strap joining the rails on the right
    strap = (span + 0.3, -bitcell_cell.RAIL_WIDTH / 2, span + 0.3 + STRAP_WIDTH, top_rail + bitcell_cell.RAIL_WIDTH / 2)
    box(cell, "Metal1", *strap)
    for pair in range(ROWS // 2 + 1):
        y = pair * 2 * pitch
        box(cell, "Metal1", span, y - bitcell_cell.RAIL_WIDTH / 2, strap[2], y + bitcell_cell.RAIL_WIDTH / 2)
    pins["VSS"] = [("Metal1", strap)]

    left = stub_left - 0.5
    box(cell, "ThickGateOx", left, -bitcell_cell.RAIL_TO_ACTIV, span + 0.6, top_rail + bitcell_cell.RAIL_TO_ACTIV)
    return Array(cell, pins, left, strap[2] + 0.3 - left, top)
