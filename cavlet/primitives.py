"""Kit devices placed through their SG13_dev PCells, with what a block needs around them."""

import pya

from cavlet import pcell
from cavlet.structures import box, cuts, square
from cavlet.technology import CMIM, RPPD, RULES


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


# Pitch of the kit's MOS PCells is the gate length plus this, contact and two gate spaces
MOS_PITCH_EXTRA = 0.38

# Gate bar above the Activ, in um from its top edge
GATE_BAR = (0.25, 0.61)
GATE_STRAP = (0.30, 0.56)

# Source and drain straps are widened to take Via1 with its enclosure, and the
# Metal2 of a drain further, as it carries the output to the gate side
TERMINAL_WIDTH = 0.29
DRAIN_WIDTH = 0.45

# Tap strip beside the source ends, for a device drawn with its own tap
TAP_GAP = 0.6
TAP_WIDTH = 0.6

TGO_MARGIN = 0.62

HV_MOS = {
    "nmos": {"pcell": "nmosHV", "model": "sg13_hv_nmos", "min_width": 0.30, "min_length": 0.45},
    "pmos": {"pcell": "pmosHV", "model": "sg13_hv_pmos", "min_width": 0.30, "min_length": 0.40},
}


class Transistor:
    """A placed sg13_hv MOS with its straps, in the cell's own um.

    The Activ spans y from 0 to the finger width. The gate strap (Metal1) lies
    above it, the drain straps run up over the gate strap on Metal2, and the
    source straps run down below the Activ on Metal1 and Metal2. Every source and
    drain strap carries a column of Via1 along the finger, so the two metals
    share its current.
    """

    def __init__(self, cell, kind, width, fingers, length):
        self.cell, self.kind = cell, kind
        self.width, self.fingers, self.length = width, fingers, length
        self.finger = width / fingers
        self.pitch = length + MOS_PITCH_EXTRA
        self.gate = None
        self.sources, self.drains = [], []
        self.tap = None

    def terminal_x(self, index):
        """Centre of source or drain strip number index, counted from the left."""
        return index * self.pitch + 0.15

    def gate_x(self, index):
        return 0.34 + index * self.pitch + self.length / 2


def on_grid(value, grid=0.005):
    """value rounded to the drawing grid, so that cut arrays centred on it stay on the grid."""
    return round(value / grid) * grid


def _check_size(kind, width, fingers, length):
    limits = HV_MOS[kind]
    if fingers < 1 or int(fingers) != fingers:
        raise ValueError(f"{limits['model']}: fingers must be a whole number of at least 1, not {fingers}")
    finger = width / fingers
    if finger < limits["min_width"] - 1e-9:
        raise ValueError(f"{limits['model']}: finger width {finger:g} um is below the minimum of "
                         f"{limits['min_width']:g} um")
    if length < limits["min_length"] - 1e-9:
        raise ValueError(f"{limits['model']}: length {length:g} um is below the minimum of "
                         f"{limits['min_length']:g} um")
    for name, value in (("finger width", finger), ("length", length)):
        if abs(value * 200 - round(value * 200)) > 1e-6:
            raise ValueError(f"{limits['model']}: {name} {value:g} um is off the 5 nm grid")


def hv_mos(layout, kind, width, fingers, length=None, source_reach=None, drain_reach=1.0, tap=False):
    """One sg13_hv_nmos or sg13_hv_pmos with its gate, source and drain straps.

    width is the total width in um. source_reach and drain_reach say how far the
    source straps reach below the Activ and the drain straps above it. With tap,
    a substrate or well tap strip is drawn across the source ends and tied to
    the sources, and the source straps reach it unless told otherwise.
    """
    if kind not in HV_MOS:
        raise ValueError(f"unknown MOS kind {kind!r}, expected one of {', '.join(HV_MOS)}")
    length = HV_MOS[kind]["min_length"] if length is None else length
    if source_reach is None:
        source_reach = TAP_GAP + TAP_WIDTH if tap else 0.6
    _check_size(kind, width, fingers, length)

    device = pcell.place(layout, HV_MOS[kind]["pcell"], {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)})
    cell = layout.create_cell(f"{device.name}_strapped")
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    mos = Transistor(cell, kind, width, fingers, length)
    top = mos.finger

    # gate bar and strap
    first = 0.34
    last = first + (fingers - 1) * mos.pitch + length
    for index in range(fingers):
        left = first + index * mos.pitch
        box(cell, "GatPoly", left, top, left + length, top + GATE_BAR[0])
    box(cell, "GatPoly", first, top + GATE_BAR[0], last, top + GATE_BAR[1])
    contact_y = (top + GATE_BAR[0] + top + GATE_BAR[1]) / 2
    for index in range(fingers):
        square(cell, "Cont", mos.gate_x(index), contact_y, RULES["Cnt.a"])
    mos.gate = (first, top + GATE_STRAP[0], last, top + GATE_STRAP[1])
    box(cell, "Metal1", *mos.gate)

    # source and drain straps
    half = TERMINAL_WIDTH / 2
    pitch = RULES["V1.a"] + RULES["V1.b"]
    for index in range(fingers + 1):
        x = mos.terminal_x(index)
        count = max(int((top - 0.2 - RULES["V1.a"]) / pitch) + 1, 1)
        cuts(cell, "Via1", x, on_grid(top / 2), 1, count, RULES["V1.a"], RULES["V1.b"])
        if index % 2 == 0:
            strap = (x - half, -source_reach, x + half, top)
            box(cell, "Metal1", *strap)
            box(cell, "Metal2", x - half, -source_reach, x + half, top)
            mos.sources.append(strap)
        else:
            # a drain strip of a narrow finger reaches below the Activ for the Metal1 area (M1.d)
            box(cell, "Metal1", x - half, min(0, top - 0.35), x + half, top)
            strap = (x - DRAIN_WIDTH / 2, 0, x + DRAIN_WIDTH / 2, top + drain_reach)
            box(cell, "Metal2", *strap)
            mos.drains.append(strap)

    if tap:
        mos.tap = _source_tap(cell, mos, source_reach)

    # thick gate oxide over the gate bar and the tap as well as the channel (TGO.b, TGO.c)
    right = mos.terminal_x(fingers) + 0.15
    bottom = mos.tap[1] if tap else 0
    box(cell, "ThickGateOx", -TGO_MARGIN, bottom - TGO_MARGIN, right + TGO_MARGIN, top + GATE_BAR[1] + TGO_MARGIN)
    return mos


def _source_tap(cell, mos, source_reach):
    """A tap strip under the source ends: p+ in the substrate for nmos, n+ in an NWell for pmos."""
    right = mos.terminal_x(mos.fingers) + 0.15
    top = -TAP_GAP
    bottom = top - TAP_WIDTH
    if source_reach < TAP_GAP + TAP_WIDTH / 2:
        raise ValueError(f"source_reach {source_reach:g} um does not reach the tap strip")
    box(cell, "Activ", 0, bottom, right, top)
    box(cell, "Metal1", 0, bottom, right, top)
    pitch = RULES["Cnt.a"] + RULES["Cnt.b"] + 0.02
    count = int((right - 0.3) / pitch) + 1
    cuts(cell, "Cont", on_grid(right / 2), on_grid((bottom + top) / 2), count, 1, RULES["Cnt.a"], pitch - RULES["Cnt.a"])
    if mos.kind == "nmos":
        box(cell, "pSD", -0.1, bottom - 0.1, right + 0.1, top + 0.1)
    else:
        box(cell, "NWell", -0.62, bottom - 0.62, right + 0.62, mos.finger + 0.62)
    return (0, bottom, right, top)
