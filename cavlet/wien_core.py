"""The bridge core: the capacitor array over the resistor array, wired as the two bridge halves."""

import pya

from cavlet import cmim_array, rppd_array
from cavlet.structures import box, cuts, label, pin, pins_of, via_stack
from cavlet.technology import RULES, um

WIRE = 1.0              # Metal3 tracks and Metal4 risers in the channel
TRACK_PITCH = 2.0
CHANNEL_TOP = 3.4       # first track centre below the capacitor array's bottom edge
PAD = 1.0               # Metal3 or Metal4 landing of a Via3 pair
DRIVE_PIN = 33.0        # DP and DN pins, either side of the axis
DRIVE_PIN_DROP = 4.0    # below the resistor array's top edge

# Which end of each resistor goes where. A and B are the rppd_array terminals.
TERMINALS = {
    "DP": "RSP_A", "MP": "RSP_B", "XP": "RPP_A", "OUTP": "RPP_B",
    "DN": "RSN_A", "MN": "RSN_B", "XN": "RPN_B", "OUTN": "RPN_A",
}
PAIRS = (("DP", "DN"), ("MP", "MN"), ("XP", "XN"), ("OUTP", "OUTN"))


class Router:
    """Rectilinear wires in the channel: horizontal runs on Metal3, vertical ones on Metal4, a Via3 pair at each bend."""

    def __init__(self, cell):
        self.cell = cell
        self.length = {}

    def path(self, net, points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if y1 == y2:
                box(self.cell, "Metal3", min(x1, x2) - WIRE / 2, y1 - WIRE / 2, max(x1, x2) + WIRE / 2, y1 + WIRE / 2)
            elif x1 == x2:
                box(self.cell, "Metal4", x1 - WIRE / 2, min(y1, y2) - WIRE / 2, x1 + WIRE / 2, max(y1, y2) + WIRE / 2)
            else:
                raise ValueError(f"{net}: segment {(x1, y1)} to {(x2, y2)} is not horizontal or vertical")
            self.length[net] = self.length.get(net, 0.0) + abs(x2 - x1) + abs(y2 - y1)
        for x, y in points[1:-1]:
            self.via3(x, y)

    def via3(self, x, y):
        box(self.cell, "Metal3", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        box(self.cell, "Metal4", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        cuts(self.cell, "Via3", x, y, 2, 2, RULES["Vn.a"], RULES["Vn.b"])


def centre(found):
    left, bottom, right, top = found
    return (left + right) / 2, (bottom + top) / 2


def single(pins, name):
    if len(pins.get(name, [])) != 1:
        raise RuntimeError(f"expected one pin {name}, found {len(pins.get(name, []))}")
    return pins[name][0]


def top_plate_stack(cell, x, y):
    """TopMetal1 down to Metal4 through TopVia1, Metal5 and Via4."""
    cuts(cell, "TopVia1", x, y, 2, 1, RULES["TV1.a"], RULES["TV1.b"])
    box(cell, "Metal5", x - 0.8, y - 0.5, x + 0.8, y + 0.5)
    cuts(cell, "Via4", x, y, 2, 2, RULES["Vn.a"], RULES["Vn.b"])
    box(cell, "Metal4", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def build(layout):
    return draw(layout)[0]


def draw(layout):
    """Draw the core, and give the channel wire length of each net with it."""
    cell = layout.create_cell("wien_core")
    capacitors = cmim_array.build(layout)
    resistors = rppd_array.build(layout)
    capacitor_pins, resistor_pins = pins_of(capacitors), pins_of(resistors)

    # resistor array centred under the capacitor array, below the channel
    cap_box, res_box = capacitors.dbbox(), resistors.dbbox()
    axis = cap_box.center().x
    channel_top = cap_box.bottom - CHANNEL_TOP
    tracks = [channel_top - index * TRACK_PITCH for index in range(5)]
    res_top = tracks[-1] - WIRE / 2 - WIRE - PAD
    dx, dy = axis - res_box.center().x, res_top - res_box.top
    cell.insert(pya.CellInstArray(capacitors.cell_index(), pya.Trans()))
    cell.insert(pya.CellInstArray(resistors.cell_index(), pya.Trans(um(dx), um(dy))))

    def resistor_end(net):
        _, found = single(resistor_pins, TERMINALS[net])
        x, _ = centre(found)
        return x + dx, found[3] + dy

    def capacitor_tail(name):
        _, found = single(capacitor_pins, name)
        return centre(found)

    router = Router(cell)

    # resistor ends rise from a Via3 pair on their Metal3 pins
    ends = {}
    for net in TERMINALS:
        x, y = resistor_end(net)
        ends[net] = (x, y - PAD / 2)
        router.via3(x, y - PAD / 2)

    # top plates of each half joined on TopMetal1 under the tails, then taken down to Metal4
    sources = {}
    for net, names in (("XP", ("CSP_T", "CPP_T")), ("XN", ("CSN_T", "CPN_T"))):
        xs = [capacitor_tail(name)[0] for name in names]
        bar_bottom = cap_box.bottom - 2.0
        box(cell, "TopMetal1", min(xs) - 1.0, bar_bottom, max(xs) + 1.0, cap_box.bottom + 1.0)
        x = sum(xs) / len(xs)
        top_plate_stack(cell, x, bar_bottom + 1.0)
        sources[net] = (x, bar_bottom + 1.0)

    # bottom plates and VSS leave their Metal3 tails through a Via3 pair
    for net, name in (("MP", "CSP_B"), ("MN", "CSN_B"), ("VSS", "VSS")):
        x, y = capacitor_tail(name)
        router.via3(x, y)
        sources[net] = (x, y)

    # Length matching. Every route runs down monotonically, so the halves differ only
    # in their horizontal runs. The shorter route of each pair turns outwards by half
    # the difference on an upper track before it crosses on its own track.
    def span(net):
        return abs(sources[net][0] - ends[net][0])

    def detour(net, other, upper, lower):
        excess = span(other) - span(net)
        if excess < 0:
            raise RuntimeError(f"{net} is longer than {other}; swap the detour")
        (x0, y0), (x1, y1) = sources[net], ends[net]
        turn = x0 - excess / 2 if x0 < x1 else x0 + excess / 2
        router.path(net, [(x0, y0), (x0, upper), (turn, upper), (turn, lower), (x1, lower), (x1, y1)])

    def straight(net, track):
        (x0, y0), (x1, y1) = sources[net], ends[net]
        router.path(net, [(x0, y0), (x0, track), (x1, track), (x1, y1)])

    detour("XP", "XN", tracks[0], tracks[1])
    detour("MP", "MN", tracks[0], tracks[2])
    straight("XN", tracks[0])
    straight("MN", tracks[3])

    # DP and DN come up from pins either side of the axis. Both routes go up and down
    # again, so the longer horizontal run gets the lower track.
    drive_y = res_top - DRIVE_PIN_DROP
    drive_pins = {"DP": axis - DRIVE_PIN, "DN": axis + DRIVE_PIN}
    runs = {net: abs(drive_pins[net] - ends[net][0]) for net in drive_pins}
    longer, shorter = sorted(drive_pins, key=runs.get, reverse=True)
    levels = {shorter: tracks[0], longer: tracks[0] - (runs[longer] - runs[shorter]) / 2}
    for net, x in drive_pins.items():
        router.path(net, [(x, drive_y), (x, levels[net]), (ends[net][0], levels[net]), ends[net]])
        pin(cell, "Metal4", net, x - WIRE / 2, drive_y - WIRE / 2, x + WIRE / 2, drive_y + WIRE / 2)

    # VSS from the capacitor array's tail down the left side of the resistor array's
    # guard ring to the corner where its Metal1 VSS pin starts
    _, ring_pin = single(resistor_pins, "VSS")
    ring = res_box.moved(dx, dy)
    side = ring_pin[3] - ring_pin[1]
    corner = (ring_pin[0] + dx + side / 2, ring_pin[1] + dy + PAD / 2)
    via_stack(cell, *corner, top="Metal3")
    router.via3(*corner)
    router.path("VSS", [sources["VSS"], (sources["VSS"][0], tracks[4]), (corner[0], tracks[4]), corner])
    x, y = sources["VSS"]
    pin(cell, "Metal3", "VSS", x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)

    # outputs drop straight over the resistor array to its bottom edge
    for net in ("OUTP", "OUTN"):
        x, y = ends[net]
        router.path(net, [(x, y), (x, ring.bottom + WIRE / 2)])
        pin(cell, "Metal4", net, x - WIRE / 2, ring.bottom, x + WIRE / 2, ring.bottom + WIRE)

    # probe labels on the inner nodes
    for net in ("XP", "XN"):
        label(cell, "Metal4", net, *sources[net])

    for one, two in PAIRS:
        print(f"wien_core: {one} {router.length[one]:.2f} um, {two} {router.length[two]:.2f} um of channel wire")
    size = cell.dbbox()
    print(f"wien_core: {size.width():.2f} um x {size.height():.2f} um")
    return cell, router.length
