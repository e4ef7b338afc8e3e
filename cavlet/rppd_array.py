"""The bridge resistors R_sP, R_pP, R_sN and R_pN as one common-centroid rppd array."""

import itertools

import pya

from cavlet import primitives
from cavlet.structures import box, pin, tap_ring, via1, via_stack
from cavlet.technology import RULES, um

WIDTH = 2.0
LENGTH = 30.59          # 4 kOhm a unit at 260 Ohm/sq, w + 6 nm and two 35 uOhm.m heads
PITCH = 2.9
STUB = 0.5
TRACK = 0.4
TRACK_SPACE = 0.3
CHANNEL_MARGIN = 0.6

# Unit order of the two rows. A and D swap between the rows, as do B and C,
# so every resistor has its centroid at the array centre.
ROWS = ("ABCDDCBAABCDDCBA", "DCBAABCDDCBAABCD")

RESISTORS = {"A": "RSP", "B": "RPP", "C": "RSN", "D": "RPN"}

# Series order of each resistor, as positions in the upper and the lower row.
# The chain runs upper[0] down, lower[0] down, lower[1] up, upper[1] up,
# upper[2] down, lower[2] down, lower[3] up, upper[3] up, so both terminals sit
# above the upper row. These orders give every resistor straps that add up to
# 29 unit pitches.
CHAINS = {
    "A": ((7, 0, 15, 8), (4, 3, 12, 11)),
    "B": ((1, 9, 6, 14), (2, 13, 5, 10)),
    "C": ((2, 13, 10, 5), (9, 14, 6, 1)),
    "D": ((11, 3, 4, 12), (7, 0, 8, 15)),
}


class Unit:
    """One placed rppd unit and its two contact heads, in um."""

    def __init__(self, x, y, heads):
        self.x, self.y = x, y
        self.bottom = tuple(value + offset for value, offset in zip(heads[0], (x, y, x, y)))
        self.top = tuple(value + offset for value, offset in zip(heads[1], (x, y, x, y)))


def stub_span(row, position):
    """x extent of the Metal1 stub of a unit, given by its row and its position in the row.

    Position 0 is the first active unit, as the dummy takes the column before it.
    The upper row uses the left half of its column and the lower row the right
    half, so the two stubs of a column in the middle channel never meet.
    """
    left = (position + 1) * PITCH + (0.15 if row == 0 else WIDTH - 0.15 - STUB)
    return left, left + STUB


def chain(letter):
    """Units of one resistor in series order, each as (row, position, end entered)."""
    upper, lower = CHAINS[letter]
    for name, row in ((ROWS[0], upper), (ROWS[1], lower)):
        if sorted(row) != sorted(index for index, found in enumerate(name) if found == letter):
            raise ValueError(f"chain of {letter} does not use its own units")
    return [(0, upper[0], "top"), (1, lower[0], "top"), (1, lower[1], "bottom"), (0, upper[1], "bottom"),
            (0, upper[2], "top"), (1, lower[2], "top"), (1, lower[3], "bottom"), (0, upper[3], "bottom")]


def straps(letter):
    """The series connections of one resistor as pairs of (row, position, end)."""
    order = chain(letter)
    ends = []
    for row, position, entered in order:
        left = "bottom" if entered == "top" else "top"
        ends.append(((row, position, entered), (row, position, left)))
    return [(ends[index][1], ends[index + 1][0]) for index in range(len(ends) - 1)], ends[0][0], ends[-1][1]


def channel_of(row, end):
    if row == 0:
        return "upper" if end == "top" else "middle"
    return "middle" if end == "top" else "lower"


def assign_tracks(spans):
    """Left-edge track assignment. spans is a list of (left, right); returns a track per span."""
    order = sorted(range(len(spans)), key=lambda index: spans[index][0])
    ends, tracks = [], [0] * len(spans)
    for index in order:
        left, right = spans[index]
        for track, last in enumerate(ends):
            if left - last >= TRACK_SPACE:
                ends[track] = right
                tracks[index] = track
                break
        else:
            tracks[index] = len(ends)
            ends.append(right)
    return tracks, len(ends)


def fits(spans, tracks):
    """True when no two spans on one track come closer than the Metal2 space."""
    for one, two in itertools.combinations(range(len(spans)), 2):
        if tracks[one] == tracks[two]:
            if spans[one][0] - spans[two][1] < TRACK_SPACE and spans[two][0] - spans[one][1] < TRACK_SPACE:
                return False
    return True


def balanced_tracks(upper, lower):
    """Tracks for the upper and lower channels that give every resistor the same stub length.

    In the middle channel the two stubs of a strap always add up to the channel
    height. In the outer channels both stubs come from the heads, so a strap on
    track t costs 2 t track pitches of stub, and the sum of t over a resistor's
    outer straps must be the same for all four. upper and lower are lists of
    (letter, left, right). Returns the two track lists and their track counts.
    """
    counts = [assign_tracks([entry[1:] for entry in side])[1] for side in (upper, lower)]
    choices = [[tracks for tracks in itertools.product(range(count), repeat=len(side)) if fits([entry[1:] for entry in side], tracks)]
               for side, count in zip((upper, lower), counts)]
    for upper_tracks in choices[0]:
        for lower_tracks in choices[1]:
            depth = dict.fromkeys(RESISTORS, 0)
            for entry, track in zip(upper + lower, upper_tracks + lower_tracks):
                depth[entry[0]] += track
            if len(set(depth.values())) == 1:
                return (list(upper_tracks), counts[0]), (list(lower_tracks), counts[1])
    raise RuntimeError("no track assignment gives every resistor the same strap length")


def build(layout):
    cell = layout.create_cell("rppd_array")
    resistor = primitives.rppd(layout, WIDTH, LENGTH)
    unit, heads = resistor.cell, resistor.heads

    # series straps of every resistor, sorted into the three channels
    connections, terminals = {}, {}
    for letter, name in RESISTORS.items():
        found, first, last = straps(letter)
        connections[letter] = found
        terminals[f"{name}_A"], terminals[f"{name}_B"] = first, last

    channels = {"upper": [], "middle": [], "lower": []}
    for letter, found in connections.items():
        for one, two in found:
            name = channel_of(one[0], one[2])
            if name != channel_of(two[0], two[2]):
                raise ValueError(f"strap of {letter} joins two channels")
            spans = stub_span(one[0], one[1]), stub_span(two[0], two[1])
            channels[name].append((letter, one, two, min(spans[0][0], spans[1][0]), max(spans[0][1], spans[1][1])))
    tracks = {"middle": assign_tracks([(entry[3], entry[4]) for entry in channels["middle"]])}
    tracks["upper"], tracks["lower"] = balanced_tracks(*([(entry[0], entry[3], entry[4]) for entry in channels[name]]
                                                         for name in ("upper", "lower")))

    def channel_height(name):
        return 2 * CHANNEL_MARGIN + tracks[name][1] * (TRACK + TRACK_SPACE) - TRACK_SPACE

    # rows: the lower row sits on y = 0, the upper one above the middle channel
    lower_head_top = heads[1][3]
    upper_y = lower_head_top + channel_height("middle") - heads[0][1]
    row_y = (upper_y, 0.0)
    units = {}
    for row, pattern in enumerate(ROWS):
        for column_index in range(len(pattern) + 2):
            x, y = column_index * PITCH, row_y[row]
            cell.insert(pya.CellInstArray(unit.cell_index(), pya.Trans(um(x), um(y))))
            units[row, column_index - 1] = Unit(x, y, heads)

    # track 0 of each outer channel lies next to the heads
    pitch = TRACK + TRACK_SPACE
    floors = {"middle": units[1, 0].top[3] + CHANNEL_MARGIN, "upper": units[0, 0].top[3] + CHANNEL_MARGIN}

    def track_bottom(name, track):
        if name == "lower":
            return units[1, 0].bottom[1] - CHANNEL_MARGIN - TRACK - track * pitch
        return floors[name] + track * pitch

    length = {letter: 0.0 for letter in RESISTORS}
    for name, entries in channels.items():
        for (letter, one, two, left, right), track in zip(entries, tracks[name][0]):
            bottom = track_bottom(name, track)
            top = bottom + TRACK
            box(cell, "Metal2", left, bottom, right, top)
            length[letter] += right - left
            for row, position, end in (one, two):
                placed = units[row, position]
                stub_left, stub_right = stub_span(row, position)
                head = placed.top if end == "top" else placed.bottom
                if end == "top":
                    box(cell, "Metal1", stub_left, head[1], stub_right, top)
                    length[letter] += top - head[3]
                else:
                    box(cell, "Metal1", stub_left, bottom, stub_right, head[3])
                    length[letter] += head[1] - bottom
                via1(cell, (stub_left + stub_right) / 2, (bottom + top) / 2)

    # guard ring, far enough from the implant and block layers of the units
    content = pya.DBox()
    for placed in units.values():
        content += unit.dbbox().moved(placed.x, placed.y)
    upper_top = track_bottom("upper", tracks["upper"][1] - 1) + TRACK
    lower_bottom = track_bottom("lower", tracks["lower"][1] - 1)
    clearance = RULES["EXTB.c"] + 0.2
    inner = (content.left - clearance, min(content.bottom - clearance, lower_bottom - CHANNEL_MARGIN),
             content.right + clearance, max(content.top + clearance, upper_top + CHANNEL_MARGIN))
    outer = tap_ring(cell, *inner)

    # dummies: both heads strapped to the ring, the body sits on the substrate
    for row in (0, 1):
        for position, side in ((-1, inner[0]), (len(ROWS[row]), inner[2])):
            placed = units[row, position]
            for head in (placed.bottom, placed.top):
                box(cell, "Metal1", min(side, head[0]), head[1], max(side, head[2]), head[3])

    # terminals rise on Metal3 over the upper channel and the ring
    edge = outer[3] + 1.0
    for name, (row, position, end) in sorted(terminals.items()):
        placed = units[row, position]
        head = placed.top if end == "top" else placed.bottom
        x, y = (head[0] + head[2]) / 2, (head[1] + head[3]) / 2
        via_stack(cell, x, y, top="Metal3")
        box(cell, "Metal3", x - 0.3, y - 0.3, x + 0.3, edge)
        pin(cell, "Metal3", name, x - 0.3, edge - 0.6, x + 0.3, edge)

    # VSS on the lower side of the ring
    pin(cell, "Metal1", "VSS", outer[0], outer[1], outer[2], outer[1] + 0.6)

    # stray strap length would unbalance the halves, so the build reports it
    for letter, total in length.items():
        print(f"rppd_array: {RESISTORS[letter]} strap length {total:.2f} um")
    size = cell.dbbox()
    print(f"rppd_array: {size.width():.2f} um x {size.height():.2f} um, unit {resistor.ohms():.1f} Ohm, "
          f"tracks upper {tracks['upper'][1]} middle {tracks['middle'][1]} lower {tracks['lower'][1]}")
    return cell
