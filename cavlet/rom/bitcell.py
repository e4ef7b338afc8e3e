"""The ROM's bitcell: one sg13_hv_nmos with its gate on the word line and its source on VSS.

The cell leaves its drain on Metal1. The array draws the Metal2 bit line over it
and a Via1 between the two where the cell stores a 0.
"""

import dataclasses

import pya

from cavlet import primitives
from cavlet.structures import box
from cavlet.technology import um

WIDTH = 1.4
# From the rail's middle at y = -RAIL_TO_ACTIV to the line that a mirrored neighbour shares
RAIL_TO_ACTIV = 1.0
HALF_PITCH = 1.025
RAIL_WIDTH = 0.3


@dataclasses.dataclass
class Bitcell:
    """The cell and its pins in its own um: the drain strip, the word line and the rail."""

    cell: object
    drain: tuple
    word_line: tuple
    rail: tuple
    drain_x: float


def build(layout, width=0.3, length=0.45):
    """One bitcell. width and length are the nmos's, in um."""
    mos = primitives.hv_mos(layout, "nmos", width, 1, length, source_reach=RAIL_TO_ACTIV, drain_via=False)
    cell = layout.create_cell("rom_bitcell")
    cell.insert(pya.CellInstArray(mos.cell.cell_index(), pya.Trans()))
    top = mos.finger
    word_line = (0, top + primitives.GATE_STRAP[0], WIDTH, top + primitives.GATE_STRAP[1])
    rail = (0, -RAIL_TO_ACTIV - RAIL_WIDTH / 2, WIDTH, -RAIL_TO_ACTIV + RAIL_WIDTH / 2)
    box(cell, "Metal1", *word_line)
    box(cell, "Metal1", *rail)
    drain = mos.drains[0]
    return Bitcell(cell, drain, word_line, rail, (drain[0] + drain[2]) / 2)


def height(width=0.3):
    """Rail middle to the shared line, so that two mirrored rows keep the poly space."""
    return RAIL_TO_ACTIV + HALF_PITCH + width - 0.3


def place(cell, bitcell, x, y, mirrored):
    """Places the bitcell with its device origin at (x, y), mirrored about y upside down."""
    trans = pya.Trans(pya.Trans.M0 if mirrored else pya.Trans.R0, um(x), um(y))
    cell.insert(pya.CellInstArray(bitcell.cell.cell_index(), trans))
