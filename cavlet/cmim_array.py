"""The bridge capacitors C_sP, C_pP, C_sN and C_pN as one common-centroid cap_cmim array."""

import pya

from cavlet import primitives
from cavlet.structures import box, cuts, pin
from cavlet.technology import RULES, um

SIZE = 20.36            # 625 fF a unit at 1.5 fF/um2 and 40 aF/um
PITCH = 22.2            # Metal5 plates 0.64 apart, just over the wide-metal space Mn.f
PLATE = 0.6             # Metal5 beyond the MIM, MIM.c

# Each active column belongs to one bridge half, so that no top-plate or bottom-plate
# wire of one half runs over a plate of the other. Mirrored about the axis, the array
# turns into itself with P and N exchanged, and every capacitor has its centroid at
# the array centre. Each half has one column next to the dummy ring.
HALVES = "PNNPNPPN"
UNIT_ROWS = {"P": "bbaaaabb", "N": "ddccccdd"}      # top to bottom
DUMMY = "x"

CAPACITORS = {"a": "CSP", "b": "CPP", "c": "CSN", "d": "CPN"}
TOP_NET = {"a": "CSP_T", "b": "CPP_T", "c": "CSN_T", "d": "CPN_T", DUMMY: "VSS"}
BOTTOM_NET = {"a": "CSP_B", "b": "VSS", "c": "CSN_B", "d": "VSS", DUMMY: "VSS"}

# TopMetal2 tracks over each active column, as offsets from the column centre
TOP_TRACKS = {"P": {"CSP_T": -3.0, "CPP_T": 3.0}, "N": {"CSN_T": 3.0, "CPN_T": -3.0}}
BOTTOM_TRACK = {"P": "CSP_B", "N": "CSN_B"}         # Metal4, under the column centre
BOTTOM_TRACK_WIDTH = 1.0

# Dummies tie their top plate to their own bottom plate through a TopMetal1 tab that
# leaves the MIM on the outer side, over Metal5 that the ring carries outwards.
TAB_WIDTH = 4.0
TAB_REACH = 2.4         # beyond the MIM edge
TAB_VIA = 1.6           # TopVia1 centre beyond the MIM edge

# Buses below the array. The ring's Metal5 reaches down over the two Metal3
# bottom-plate buses, so that the top-plate buses on TopMetal1 further down do not
# couple to them.
BOTTOM_BUSES = {"CSP_B": 2.3, "CSN_B": 4.3}         # top edges below the lowest MIM
BOTTOM_BUS_WIDTH = 1.0
SHIELD = 5.8            # ring Metal5 below the lowest MIM
TOP_BUSES = ("CSP_T", "CPP_T", "CPN_T", "CSN_T")
TOP_BUS_WIDTH = 2.0
TOP_BUS_SPACE = 1.7     # TM1.b
TOP_BUS_CLEARANCE = 6.3

# Each bus leaves as a vertical tail at the bottom edge, P nets on the left and N
# nets on the right. The numbers are tail centres measured inwards from the outer
# edge of the dummy column's MIM. A tail further out belongs to a bus higher up, so
# no tail crosses another bus of its layer.
TOP_TAILS = {"CSP_T": 4.0, "CPP_T": 8.0, "CPN_T": 4.0, "CSN_T": 8.0}
BOTTOM_TAILS = {"CSP_B": 14.0, "CSN_B": 14.0}
VSS_STACK = 1.8         # under the corner of the ring's Metal5
TAIL_LENGTH = 1.0
LEFT_NETS = ("CSP_T", "CPP_T", "CSP_B")


def columns(halves=HALVES, unit_rows=UNIT_ROWS):
    """Every column of the array from left to right, each as its letters from the bottom up, ring included."""
    height = len(unit_rows["P"]) + 2
    active = [DUMMY + unit_rows[half][::-1] + DUMMY for half in halves]
    return [DUMMY * height] + active + [DUMMY * height]


def runs(column):
    """Stretches of neighbouring units in a column that share a bottom plate net, as (first, last, net)."""
    found, start = [], 0
    for index in range(1, len(column) + 1):
        if index == len(column) or BOTTOM_NET[column[index]] != BOTTOM_NET[column[start]]:
            found.append((start, index - 1, BOTTOM_NET[column[start]]))
            start = index
    return found


def build(layout, halves=HALVES, unit_rows=UNIT_ROWS):
    cell = layout.create_cell("cmim_array")
    unit = primitives.cmim(layout, SIZE, SIZE)
    grid = columns(halves, unit_rows)
    count, height = len(grid), len(grid[0])
    half = SIZE / 2
    right_edge = (count - 1) * PITCH + SIZE
    top_edge = (height - 1) * PITCH + SIZE

    # units
    for column_index, column in enumerate(grid):
        for row_index in range(height):
            cell.insert(pya.CellInstArray(unit.cell.cell_index(), pya.Trans(um(column_index * PITCH), um(row_index * PITCH))))

    # bottom plates: neighbours on one net share their Metal5, and the ring carries it outwards
    for column_index, column in enumerate(grid):
        x0 = column_index * PITCH
        left = x0 - PLATE - (TAB_REACH if column_index == 0 else 0)
        right = x0 + SIZE + PLATE + (TAB_REACH if column_index == count - 1 else 0)
        for first, last, net in runs(column):
            bottom = first * PITCH - PLATE - (TAB_REACH if first == 0 else 0)
            top = last * PITCH + SIZE + PLATE + (TAB_REACH if last == height - 1 else 0)
            box(cell, "Metal5", left, bottom, right, top)
    outer = (-PLATE - TAB_REACH, right_edge + PLATE + TAB_REACH)
    box(cell, "Metal5", outer[0], -SHIELD, outer[1], SIZE + PLATE)
    box(cell, "Metal5", outer[0], top_edge - SIZE - PLATE, outer[1], top_edge + PLATE + TAB_REACH)

    # dummy top plates tied down through their tabs
    for column_index, column in enumerate(grid):
        for row_index, letter in enumerate(column):
            if letter != DUMMY:
                continue
            x0, y0 = column_index * PITCH, row_index * PITCH
            if row_index in (0, height - 1):
                outwards = -1 if row_index == 0 else 1
                edge = y0 if outwards < 0 else y0 + SIZE
                box(cell, "TopMetal1", x0 + half - TAB_WIDTH / 2, edge - outwards * 0.1,
                    x0 + half + TAB_WIDTH / 2, edge + outwards * TAB_REACH)
                cuts(cell, "TopVia1", x0 + half, edge + outwards * TAB_VIA, 2, 1, RULES["TV1.a"], RULES["TV1.b"])
            else:
                outwards = -1 if column_index == 0 else 1
                edge = x0 if outwards < 0 else x0 + SIZE
                box(cell, "TopMetal1", edge - outwards * 0.1, y0 + half - TAB_WIDTH / 2,
                    edge + outwards * TAB_REACH, y0 + half + TAB_WIDTH / 2)
                cuts(cell, "TopVia1", edge + outwards * TAB_VIA, y0 + half, 1, 2, RULES["TV1.a"], RULES["TV1.b"])

    # top-plate buses and their tails
    bus_top = {net: -TOP_BUS_CLEARANCE - index * (TOP_BUS_WIDTH + TOP_BUS_SPACE) for index, net in enumerate(TOP_BUSES)}
    edge = min(bus_top.values()) - TOP_BUS_WIDTH - TAIL_LENGTH
    first_active, last_active = PITCH, (count - 2) * PITCH + SIZE

    def tail_x(net, inset):
        return inset if net in LEFT_NETS else right_edge - inset

    for net, inset in TOP_TAILS.items():
        x = tail_x(net, inset)
        span = (x - TOP_BUS_WIDTH / 2, last_active) if net in LEFT_NETS else (first_active, x + TOP_BUS_WIDTH / 2)
        box(cell, "TopMetal1", span[0], bus_top[net] - TOP_BUS_WIDTH, span[1], bus_top[net])
        box(cell, "TopMetal1", x - TOP_BUS_WIDTH / 2, edge, x + TOP_BUS_WIDTH / 2, bus_top[net])
        pin(cell, "TopMetal1", net, x - TOP_BUS_WIDTH / 2, edge, x + TOP_BUS_WIDTH / 2, edge + TAIL_LENGTH)

    # bottom-plate buses under the ring's Metal5, and their tails
    for net, depth in BOTTOM_BUSES.items():
        x = tail_x(net, BOTTOM_TAILS[net])
        span = (x - BOTTOM_BUS_WIDTH / 2, last_active) if net in LEFT_NETS else (first_active, x + BOTTOM_BUS_WIDTH / 2)
        box(cell, "Metal3", span[0], -depth - BOTTOM_BUS_WIDTH, span[1], -depth)
        box(cell, "Metal3", x - BOTTOM_BUS_WIDTH / 2, edge, x + BOTTOM_BUS_WIDTH / 2, -depth)
        pin(cell, "Metal3", net, x - BOTTOM_BUS_WIDTH / 2, edge, x + BOTTOM_BUS_WIDTH / 2, edge + TAIL_LENGTH)

    # VSS from the ring's Metal5 down to a Metal3 tail at each lower corner
    for x in (-VSS_STACK, right_edge + VSS_STACK):
        y = -VSS_STACK
        cuts(cell, "Via4", x, y, 3, 3, RULES["Vn.a"], RULES["Vn.b"])
        box(cell, "Metal4", x - 0.8, y - 0.8, x + 0.8, y + 0.8)
        cuts(cell, "Via3", x, y, 3, 3, RULES["Vn.a"], RULES["Vn.b"])
        box(cell, "Metal3", x - 0.8, y - 0.8, x + 0.8, y + 0.8)
        box(cell, "Metal3", x - BOTTOM_BUS_WIDTH / 2, edge, x + BOTTOM_BUS_WIDTH / 2, y)
    pin(cell, "Metal3", "VSS", -VSS_STACK - BOTTOM_BUS_WIDTH / 2, edge, -VSS_STACK + BOTTOM_BUS_WIDTH / 2, edge + TAIL_LENGTH)

    # column tracks: TopMetal2 over the units for the top plates, Metal4 under them for the bottom plates
    for column_index, column in enumerate(grid[1:-1], start=1):
        half_name = halves[column_index - 1]
        x0 = column_index * PITCH
        for net, offset in TOP_TRACKS[half_name].items():
            x = x0 + half + offset
            width = RULES["TM2.a"]
            last_unit = max(row for row, letter in enumerate(column) if TOP_NET[letter] == net)
            box(cell, "TopMetal2", x - width / 2, bus_top[net] - TOP_BUS_WIDTH, x + width / 2, last_unit * PITCH + SIZE)
            cuts(cell, "TopVia2", x, bus_top[net] - TOP_BUS_WIDTH / 2, 1, 1, RULES["TV2.a"], RULES["TV2.b"])
            for row_index, letter in enumerate(column):
                if TOP_NET[letter] == net:
                    cuts(cell, "TopVia2", x, row_index * PITCH + half, 1, 2, RULES["TV2.a"], RULES["TV2.b"])

        net = BOTTOM_TRACK[half_name]
        x = x0 + half
        rows = [row for row, letter in enumerate(column) if BOTTOM_NET[letter] == net]
        bus = -BOTTOM_BUSES[net]
        box(cell, "Metal4", x - BOTTOM_TRACK_WIDTH / 2, bus - BOTTOM_BUS_WIDTH, x + BOTTOM_TRACK_WIDTH / 2, max(rows) * PITCH + SIZE)
        cuts(cell, "Via3", x, bus - BOTTOM_BUS_WIDTH / 2, 1, 2, RULES["Vn.a"], RULES["Vn.b"])
        for row_index in rows:
            cuts(cell, "Via4", x, row_index * PITCH + half, 1, 4, RULES["Vn.a"], RULES["Vn.b"])

    size = cell.dbbox()
    dummies = sum(column.count(DUMMY) for column in grid)
    print(f"cmim_array: {size.width():.2f} um x {size.height():.2f} um, unit {unit.farads() * 1e15:.1f} fF, {dummies} dummies")
    return cell
