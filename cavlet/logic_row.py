"""Static CMOS drawn as one row of sg13_hv devices under a routing channel.

The devices stand side by side in the order given, nmos and pmos in groups of
their own kind. Each group sits on its supply rail, a tap strip with Metal1 on
it: p+ for VSS under an nmos group, n+ inside the group's NWell for VDD under a
pmos group. Sources on the group's supply strap down to the rail. Every other
terminal rises on a Metal2 stub into the channel above, where each net runs on
a Metal3 track of its own and drops a Via2 onto each of its stubs. A net shares
a track only with nets that end well clear of it along x, so no two nets can
meet. The stubs stand in columns that no other terminal uses, which is what
lets the channel ignore the order of the tracks.
"""

import dataclasses

import pya

from cavlet import primitives
from cavlet.structures import box, contact_row, square
from cavlet.technology import RULES, um

SUPPLY = {"nmos": "VSS", "pmos": "VDD"}

# Rail and tap strip, in um from the Activ's lower edge
RAIL = (-1.3, -0.7)
RAIL_MIDDLE = (RAIL[0] + RAIL[1]) / 2
SIGNAL_REACH = 0.05
DRAIN_REACH = 0.2

# Metal2 stubs, Metal3 tracks and Metal4 pins
LINE = 0.22
TRACK_PITCH = 0.44
# A track ends this far beyond its outer vias, and two segments on one track keep the metal space
SEGMENT_END = RULES["Vn.a"] / 2 + RULES["Vn.c1"]
SEGMENT_GAP = 2 * SEGMENT_END + RULES["Mn.b"] + 0.01

# Gate tie left of the source column, for a device whose source rises into the channel
GATE_TIE = -0.45
GATE_STRAP_MIDDLE = (primitives.GATE_STRAP[0] + primitives.GATE_STRAP[1]) / 2
# From the drain strap's right edge to the next device, at the space of two long Metal2 lines (M2.e)
AFTER_DRAIN = 0.25
# A device whose source rises into the channel stands this far right, to clear its gate tie
TIED_OFFSET = 0.6
# Shortest track segment, for the Metal3 area (M3.d)
SHORTEST_SEGMENT = 0.7
GROUP_GAP = 1.5
WELL_MARGIN = 0.62
TGO_MARGIN = 0.62
# First track above the highest gate strap, and the cell's top edge above the last track
CHANNEL_START = 0.9
TOP_MARGIN = 0.5


@dataclasses.dataclass(frozen=True)
class Device:
    """One transistor, nets in SPICE order. Sizes in um."""

    name: str
    kind: str
    width: float
    length: float
    drain: str
    gate: str
    source: str


@dataclasses.dataclass
class Row:
    """A drawn row: the cell, its pins as {net: [(metal, box)]} and its size."""

    cell: object
    pins: dict
    width: float
    height: float
    bottom: float


def drain_column(length):
    return 0.15 + length + primitives.MOS_PITCH_EXTRA


def padded(span):
    """A segment's span of via centres, widened about its middle to the shortest segment."""
    left, right = span
    short = SHORTEST_SEGMENT - 2 * SEGMENT_END - (right - left)
    if short <= 0:
        return span
    return (primitives.on_grid(left - short / 2), primitives.on_grid(right + short / 2))


def assign_tracks(spans):
    """Track index of every net, from its (left, right) span of via centres, by the left-edge rule."""
    spans = {net: padded(span) for net, span in spans.items()}
    ends, tracks = [], {}
    for net in sorted(spans, key=lambda name: (spans[name][0], spans[name][1], name)):
        left, right = spans[net]
        for index, end in enumerate(ends):
            if left >= end + SEGMENT_GAP:
                ends[index] = right
                tracks[net] = index
                break
        else:
            ends.append(right)
            tracks[net] = len(ends) - 1
    return tracks, len(ends)


def check_devices(devices):
    names = set()
    for device in devices:
        if device.kind not in SUPPLY:
            raise ValueError(f"{device.name}: unknown kind {device.kind!r}")
        if device.name in names:
            raise ValueError(f"device {device.name} is listed twice")
        names.add(device.name)
        supplies = set(SUPPLY.values())
        if device.drain in supplies or device.gate in supplies:
            raise ValueError(f"{device.name}: only a source may sit on a supply, so list the supply as source")
        if device.source in supplies and device.source != SUPPLY[device.kind]:
            raise ValueError(f"{device.name}: a {device.kind} source on {device.source}")


def build(layout, name, devices, pins, pin_metal="Metal2"):
    """A row cell of devices with the nets in pins brought to its top edge on pin_metal.

    pin_metal is Metal2, where the pin carries a stub of the net on up, or
    Metal4, where it rises from the net's track through a Via3.
    """
    check_devices(devices)
    if pin_metal not in ("Metal2", "Metal4"):
        raise ValueError(f"pins go on Metal2 or Metal4, not {pin_metal}")
    cell = layout.create_cell(name)
    stubs = []          # (net, x, bottom)
    places = {}
    rails = []

    # devices, group by group
    cursor = 0.0
    groups = []
    for device in devices:
        if not groups or groups[-1][0] != device.kind:
            groups.append((device.kind, []))
        groups[-1][1].append(device)
    for number, (kind, members) in enumerate(groups):
        if number:
            cursor += GROUP_GAP
        left = cursor
        if kind == "pmos":
            # VDD stub from the rail up into the channel
            stubs.append(("VDD", left + 0.15, RAIL_MIDDLE - 0.15))
            square(cell, "Via1", left + 0.15, RAIL_MIDDLE, RULES["V1.a"])
            cursor += 0.5
        for device in members:
            on_supply = device.source == SUPPLY[kind]
            origin = cursor if on_supply else cursor + TIED_OFFSET
            reach = -RAIL_MIDDLE if on_supply else SIGNAL_REACH
            mos = primitives.hv_mos(layout, kind, device.width, 1, device.length,
                                    source_reach=reach, drain_reach=DRAIN_REACH)
            cell.insert(pya.CellInstArray(mos.cell.cell_index(), pya.Trans(um(origin), 0)))
            places[device.name] = origin
            top = device.width

            # gate tie
            gate_x = origin + (0.15 if on_supply else GATE_TIE)
            gate_y = top + GATE_STRAP_MIDDLE
            box(cell, "Metal1", gate_x - 0.145, top + primitives.GATE_STRAP[0], origin + mos.gate[0] + 0.1,
                top + primitives.GATE_STRAP[1])
            square(cell, "Via1", gate_x, gate_y, RULES["V1.a"])
            stubs.append((device.gate, gate_x, gate_y - 0.145))

            if not on_supply:
                stubs.append((device.source, origin + 0.15, top - 0.2))
            drain_x = origin + drain_column(device.length)
            stubs.append((device.drain, drain_x, top))
            cursor = primitives.on_grid(drain_x + primitives.DRAIN_WIDTH / 2 + AFTER_DRAIN)
        right = places[members[-1].name] + drain_column(members[-1].length) + 0.15
        rails.append((kind, left, right, max(device.width for device in members)))
    width = cursor

    # rails, taps and wells
    pin_boxes = {}
    for kind, left, right, tallest in rails:
        box(cell, "Activ", left, RAIL[0], right, RAIL[1])
        box(cell, "Metal1", left, RAIL[0], right, RAIL[1])
        contact_row(cell, left + 0.25, right - 0.25, RAIL_MIDDLE, RULES["Cnt.a"] + RULES["Cnt.b"] + 0.02, along_x=True)
        if kind == "nmos":
            box(cell, "pSD", left - 0.1, RAIL[0] - 0.1, right + 0.1, RAIL[1] + 0.1)
            pin_boxes.setdefault("VSS", []).append(("Metal1", (left, RAIL[0], right, RAIL[1])))
        else:
            box(cell, "NWell", left - WELL_MARGIN, RAIL[0] - WELL_MARGIN, right + WELL_MARGIN, tallest + WELL_MARGIN)

    # channel
    tallest = max(device.width for device in devices)
    first_track = tallest + CHANNEL_START
    columns = {}
    for net, x, _ in stubs:
        columns.setdefault(net, []).append(x)
    spans = {net: (min(xs), max(xs)) for net, xs in columns.items() if len(xs) > 1 or net in pins}
    missing = [net for net in pins if net not in columns]
    if missing:
        raise ValueError(f"{name}: pins {', '.join(missing)} meet no device")
    tracks, count = assign_tracks(spans)

    def track_y(net):
        return first_track + tracks[net] * TRACK_PITCH

    height = first_track + max(count - 1, 0) * TRACK_PITCH + LINE / 2 + TOP_MARGIN
    for net, x, bottom in stubs:
        if net not in tracks:
            continue
        y = track_y(net)
        box(cell, "Metal2", x - LINE / 2, bottom, x + LINE / 2, y + SEGMENT_END)
        square(cell, "Via2", x, y, RULES["Vn.a"])
    for net, span in spans.items():
        left, right = padded(span)
        y = track_y(net)
        box(cell, "Metal3", left - SEGMENT_END, y - LINE / 2, right + SEGMENT_END, y + LINE / 2)

    # pins at the top edge, on the net's rightmost column
    for net in pins:
        x = max(columns[net])
        y = track_y(net)
        if pin_metal == "Metal2":
            shape = (x - LINE / 2, y, x + LINE / 2, height)
            box(cell, "Metal2", *shape)
        else:
            square(cell, "Via3", x, y, RULES["Vn.a"])
            shape = (x - LINE / 2, y - SEGMENT_END, x + LINE / 2, height)
            box(cell, "Metal4", *shape)
        pin_boxes.setdefault(net, []).append((pin_metal, shape))

    box(cell, "ThickGateOx", -TGO_MARGIN, RAIL[0] - TGO_MARGIN, width + TGO_MARGIN, tallest + primitives.GATE_BAR[1]
        + TGO_MARGIN)
    return Row(cell, pin_boxes, width, height, RAIL[0] - TGO_MARGIN)
