"""Kit devices placed through their SG13_dev PCells, with what a block needs around them."""

import pya

from cavlet import pcell
from cavlet.technology import CMIM, RPPD


class Resistor:
    """A placed resistor cell and the Metal1 boxes of its two contact heads, bottom first, in um."""

    def __init__(self, cell, width, length):
        self.cell, self.width, self.length = cell, width, length
        self.heads = heads_of(cell)

    def ohms(self):
        """Typical resistance from the kit's model expressions, as the PCell's R is."""
        squares = self.length / (self.width + RPPD["width_offset_um"])
        return RPPD["sheet_ohm"] * squares + 2 * RPPD["head_ohm_m"] / (self.width * 1e-6)


def heads_of(cell):
    layout = cell.layout()
    region = pya.Region(cell.begin_shapes_rec(layout.layer(8, 0))).merged()
    boxes = sorted((shape.bbox() for shape in region.each()), key=lambda found: found.bottom)
    if len(boxes) != 2:
        raise RuntimeError(f"expected two Metal1 heads in {cell.name}, found {len(boxes)}")
    scale = layout.dbu
    return [tuple(value * scale for value in (found.left, found.bottom, found.right, found.top)) for found in boxes]


def rppd(layout, width, length):
    """One straight rppd unit, w and l in um, body on the substrate.

    The kit's poly space parameter is given at its minimum. It has no effect on a
    unit without bends, but the PCell reads it.
    """
    cell = pcell.place(layout, "rppd", {"w": f"{width:g}u", "l": f"{length:g}u", "b": "0", "ps": "0.18u"})
    return Resistor(cell, width, length)


class Capacitor:
    """A placed cap_cmim cell and its size in um."""

    def __init__(self, cell, width, length):
        self.cell, self.width, self.length = cell, width, length

    def farads(self):
        """Typical capacitance from the kit's model card, as the PCell's C is."""
        area = self.width * self.length
        perimeter = 2 * (self.width + self.length)
        return CMIM["area_f_per_um2"] * area + CMIM["perimeter_f_per_um"] * perimeter


def cmim(layout, width, length):
    """One cap_cmim unit, w and l in um. Its Vmim array ties the top plate to TopMetal1."""
    cell = pcell.place(layout, "cmim", {"w": f"{width:g}u", "l": f"{length:g}u"})
    return Capacitor(cell, width, length)
