"""Kit devices placed through their SG13_dev PCells, with what a block needs around them."""

import pya

from cavlet import pcell
from cavlet.structures import box, cuts, square
from cavlet.technology import RULES, setting

GRID = 0.005

# Bends of an even count with this much poly space or more come out broken from the PCell
EVEN_BEND_SPACE = 0.4


def check_range(device, name, value, low, high=None):
    """Refuse a size outside the kit's range or off the drawing grid, before anything is drawn."""
    if high is None and value < low - 1e-9:
        raise ValueError(f"{device}: {name} {value:g} um is below the kit's minimum of {low:g} um")
    if high is not None and not low - 1e-9 <= value <= high + 1e-9:
        raise ValueError(f"{device}: {name} {value:g} um is outside the kit's range of {low:g} to {high:g} um")
    if abs(value / GRID - round(value / GRID)) > 1e-6:
        raise ValueError(f"{device}: {name} {value:g} um is off the 5 nm grid")


def check_count(device, name, value, low, high):
    if int(value) != value or not low <= value <= high:
        raise ValueError(f"{device}: {name} must be a whole number from {low} to {high}, not {value}")


def kit_um(name):
    return setting(name) * 1e6


class Resistor:
    """A placed rppd or rhigh cell and the Metal1 boxes of its two contact heads, in um.

    The heads come bottom first, and left first where a bent resistor has both at one end.
    """

    def __init__(self, cell, device, width, length, bends, space):
        self.cell, self.device = cell, device
        self.width, self.length, self.bends, self.space = width, length, bends, space
        self.heads = heads_of(cell)

    def ohms(self):
        return resistor_ohms(self.device, self.width, self.length, self.bends, self.space)


def resistor_ohms(device, width, length, bends=0, space=None):
    """The R that the kit's PCell form gives for these sizes in um, ps at its minimum unless given.

    It counts the width offset of the kit once, while the kit's simulation counts
    it twice, once in the subcircuit and once in the model card.
    """
    space = kit_um(f"{device}_minPS") if space is None else space
    sheet = setting(f"{device}G2_rspec")
    head = setting(f"{device}_rzspec") * 1e6
    effective = width + kit_um(f"{device}G2_lwd")
    kappa = setting(f"{device}_kappa")
    body = length / effective * (bends + 1) * sheet
    corners = (2 / kappa * effective + space) * bends / effective * sheet
    return body + corners + 2 * head / width


def heads_of(cell):
    layout = cell.layout()
    region = pya.Region(cell.begin_shapes_rec(layout.layer(8, 0))).merged()
    boxes = sorted((shape.bbox() for shape in region.each()), key=lambda found: (found.bottom, found.left))
    if len(boxes) != 2:
        raise RuntimeError(f"expected two Metal1 heads in {cell.name}, found {len(boxes)}")
    scale = layout.dbu
    return [tuple(value * scale for value in (found.left, found.bottom, found.right, found.top)) for found in boxes]


def resistor(layout, device, width, length, bends=0, space=None):
    """One rppd or rhigh, w and l in um, body on the substrate.

    A bent resistor has bends + 1 segments of length l, side by side at the poly
    space ps. The PCell reads ps even without bends, so it is given at its minimum.
    """
    if device not in ("rppd", "rhigh"):
        raise ValueError(f"unknown resistor {device!r}, expected rppd or rhigh")
    space = kit_um(f"{device}_minPS") if space is None else space
    check_range(device, "w", width, kit_um(f"{device}_minW"), kit_um(f"{device}_maxW"))
    check_range(device, "l", length, kit_um(f"{device}_minL"), kit_um(f"{device}_maxL"))
    check_count(device, "b", bends, int(setting(f"{device}_minB")), int(setting(f"{device}_maxB")))
    check_range(device, "ps", space, kit_um(f"{device}_minPS"), kit_um(f"{device}_maxPS"))
    if bends and bends % 2 == 0 and space >= EVEN_BEND_SPACE - 1e-9:
        raise ValueError(f"{device}: with an even b of {bends}, ps must be below {EVEN_BEND_SPACE:g} um, "
                         f"not {space:g} um, or the PCell draws a broken device")

    cell = pcell.place(layout, device, {"w": f"{width:g}u", "l": f"{length:g}u", "b": str(bends),
                                        "ps": f"{space:g}u"})
    return Resistor(cell, device, width, length, bends, space)


def rppd(layout, width, length, bends=0, space=None):
    return resistor(layout, "rppd", width, length, bends, space)


def rhigh(layout, width, length, bends=0, space=None):
    return resistor(layout, "rhigh", width, length, bends, space)


class Capacitor:
    """A placed cap_cmim cell and its size in um."""

    def __init__(self, cell, width, length):
        self.cell, self.width, self.length = cell, width, length

    def farads(self):
        return capacitor_farads(self.width, self.length)


def capacitor_farads(width, length):
    """The C that the kit's PCell form gives for a cap_cmim of these sizes in um.

    The form widens both sides by the kit's offset, which the model card does not.
    """
    offset = kit_um("cmim_lwd")
    area = (width + offset) * (length + offset)
    perimeter = 2 * (width + length + 2 * offset)
    return setting("cmim_caspec") * 1e-12 * area + setting("cmim_cpspec") * 1e-6 * perimeter


def cmim(layout, width, length):
    """One cap_cmim unit, w and l in um. Its Vmim array ties the top plate to TopMetal1."""
    for name, value in (("w", width), ("l", length)):
        check_range("cap_cmim", name, value, kit_um("cmim_minLW"), kit_um("cmim_maxLW"))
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
    "nmos": {"pcell": "nmosHV", "model": "sg13_hv_nmos"},
    "pmos": {"pcell": "pmosHV", "model": "sg13_hv_pmos"},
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


def on_grid(value, grid=GRID):
    """value rounded to the drawing grid, so that cut arrays centred on it stay on the grid."""
    return round(value / grid) * grid


def _check_size(kind, width, fingers, length):
    """The kit bounds the width of a finger from below only, and the gate length both ways."""
    model, pcell_name = HV_MOS[kind]["model"], HV_MOS[kind]["pcell"]
    check_count(model, "fingers", fingers, 1, int(setting(f"{pcell_name}_maxNG")))
    check_range(model, "finger width", width / fingers, kit_um(f"{pcell_name}_minW"))
    check_range(model, "length", length, kit_um(f"{pcell_name}_minL"), kit_um(f"{pcell_name}_maxL"))


def hv_mos(layout, kind, width, fingers, length=None, source_reach=None, drain_reach=1.0, tap=False,
           drain_via=True):
    """One sg13_hv_nmos or sg13_hv_pmos with its gate, source and drain straps.

    width is the total width in um. source_reach and drain_reach say how far the
    source straps reach below the Activ and the drain straps above it. With tap,
    a substrate or well tap strip is drawn across the source ends and tied to
    the sources, and the source straps reach it unless told otherwise. Without
    drain_via, each drain keeps its Metal1 strip only, for a caller that draws
    the Via1 itself, as the ROM's bitcell does where it stores a 0.
    """
    if kind not in HV_MOS:
        raise ValueError(f"unknown MOS kind {kind!r}, expected one of {', '.join(HV_MOS)}")
    length = kit_um(f"{HV_MOS[kind]['pcell']}_minL") if length is None else length
    if source_reach is None:
        source_reach = TAP_GAP + TAP_WIDTH if tap else 0.6
    _check_size(kind, width, fingers, length)

    device = pcell.place(layout, HV_MOS[kind]["pcell"], {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)})
    cell = layout.create_cell(f"{device.name}_strapped" if drain_via else f"{device.name}_open_drain")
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
        if index % 2 == 0 or drain_via:
            cuts(cell, "Via1", x, on_grid(top / 2), 1, count, RULES["V1.a"], RULES["V1.b"])
        if index % 2 == 0:
            strap = (x - half, -source_reach, x + half, top)
            box(cell, "Metal1", *strap)
            box(cell, "Metal2", x - half, -source_reach, x + half, top)
            mos.sources.append(strap)
        else:
            # a drain strip of a narrow finger reaches below the Activ for the Metal1 area (M1.d)
            strip = (x - half, min(0, top - 0.35), x + half, top)
            box(cell, "Metal1", *strip)
            if not drain_via:
                mos.drains.append(strip)
                continue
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
