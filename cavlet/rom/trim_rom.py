"""The trim ROM's top cell: the array, its read path and the address path, inside a substrate tap ring.

The cells stand in two rows about one routing channel. The lower row faces up
and brings its pins into the channel on Metal2, and the upper row is drawn
upside down and brings its pins down on Metal4, so the two rows never use the
same metal in the channel. The channel joins every net on a Metal3 track of its
own, as the rows' own channels do. The latches and the clock buffer stand at
the right-hand end, so the signal pins leave the channel at the right edge and
VDD at the left edge, all on Metal3.
"""

import pya

from cavlet import logic_row
from cavlet.logic_row import LINE, SEGMENT_END, TRACK_PITCH, assign_tracks, padded
from cavlet.rom import array as array_cell
from cavlet.rom import clock, column_mux, contents, decoder, latch, precharge, sense
from cavlet.structures import box, pin, square, tap_ring
from cavlet.technology import RULES, um

CELL_GAP = 1.0
CHANNEL_GAP = 0.6
RING = 0.6
RING_GAP = 1.0
EDGE = 0.6
PORTS = ("A[3]", "A[2]", "A[1]", "A[0]", "CLK", "Q[3]", "Q[2]", "Q[1]", "Q[0]", "VDD", "VSS")
LEFT_PINS = ("VDD",)
RIGHT_PINS = ("A[3]", "A[2]", "A[1]", "A[0]", "CLK", "Q[3]", "Q[2]", "Q[1]", "Q[0]")


def address_latch(cell, bit):
    """An address latch, transparent while the clock is low, and its nets."""
    return (cell, {"D": f"A[{bit}]", "G": "CKB", "GB": "CK", "Q": f"AQ[{bit}]", "QB": f"AB[{bit}]", "VDD": "VDD"})


def lower_row(layout):
    """The cells that face up, each as (row cell, {its pin: top-level net}), left to right."""
    bit_lines = {f"BL[{line}]": f"BL[{line}]" for line in range(8)}
    senses = {f"S[{bit}]": f"S[{bit}]" for bit in range(4)}
    facing_up = latch.build(layout)
    cells = [(precharge.build(layout), {**bit_lines, "CK": "CK", "VDD": "VDD"})]
    cells.append((column_mux.build(layout), {**bit_lines, **senses, "SEL": "AQ[0]", "SELB": "AB[0]", "VDD": "VDD"}))
    cells.append((sense.build(layout), {**senses, **{f"SO[{bit}]": f"SO[{bit}]" for bit in range(4)}, "VDD": "VDD"}))
    for bit in range(4):
        cells.append((facing_up, {"D": f"SO[{bit}]", "G": "CK", "GB": "CKB", "QB": f"Q[{bit}]", "VDD": "VDD"}))
    cells += [address_latch(facing_up, bit) for bit in (0, 2, 3)]
    return cells


def upper_row(layout, values):
    """The cells drawn upside down, as (cell or array, {its pin: top-level net}), left to right.

    The array stands here, where every cell hangs from the channel's upper
    edge, so that the short cells of the lower row need no long stubs up to the
    channel past it.
    """
    cells = [(array_cell.build(layout, values, pin_metal="Metal4"),
              {**{f"BL[{line}]": f"BL[{line}]" for line in range(8)},
               **{f"WL[{line}]": f"WL[{line}]" for line in range(8)}})]
    cells.append((decoder.build(layout, "Metal4"), {**{f"A[{bit}]": f"AQ[{bit}]" for bit in (1, 2, 3)},
                                                    **{f"AB[{bit}]": f"AB[{bit}]" for bit in (1, 2, 3)},
                                                    **{f"WL[{line}]": f"WL[{line}]" for line in range(8)},
                                                    "CK": "CK", "VDD": "VDD"}))
    cells.append(address_latch(latch.build(layout, "Metal4"), 1))
    cells.append((clock.build(layout, "Metal4"), {"CLK": "CLK", "CKB": "CKB", "CK": "CK", "VDD": "VDD"}))
    return cells


def extent(item):
    """Left edge, width, bottom and top of a row cell or the array, in its own um."""
    if isinstance(item, array_cell.Array):
        return item.left, item.width, -array_cell.bitcell_cell.RAIL_TO_ACTIV, item.height
    return -logic_row.TGO_MARGIN, item.width + 2 * logic_row.TGO_MARGIN, item.bottom, item.height


def build(layout, contents_path=None):
    values = contents.read(contents_path or contents.PATH)
    top = layout.create_cell("trim_rom")
    lower, upper = lower_row(layout), upper_row(layout, values)
    terminals = []      # (net, x, y of the pin edge, metal)
    rails = []          # VSS boxes, and whether they join the ring below or above

    # lower row, standing on y = 0 at the rails' level
    x = 0.0
    lower_top = 0.0
    for item, nets in lower:
        left, width, _, height = extent(item)
        origin = x - left
        top.insert(pya.CellInstArray(item.cell.cell_index(), pya.Trans(um(origin), 0)))
        for name, shapes in item.pins.items():
            for metal, (x0, y0, x1, y1) in shapes:
                if name == "VSS":
                    rails.append(((x0 + origin, y0, x1 + origin, y1), "below"))
                elif name in nets:
                    terminals.append((nets[name], (x0 + x1) / 2 + origin, y1, "Metal2"))
        x += width + CELL_GAP
        lower_top = max(lower_top, height)
    lower_width = x - CELL_GAP

    # upper row widths first, as the channel's height decides where it stands
    x = 0.0
    placed_upper = []
    for item, nets in upper:
        left, width, bottom, height = extent(item)
        placed_upper.append((item, nets, x - left, bottom, height))
        x += width + CELL_GAP
    upper_width = x - CELL_GAP
    width = max(lower_width, upper_width)

    # channel tracks
    spans = {}
    for net, x, _, _ in terminals:
        spans.setdefault(net, []).append(x)
    # the upper row's pins are known once it stands, but only their x enters the tracks
    for item, nets, origin, _, _ in placed_upper:
        for name, shapes in item.pins.items():
            if name in nets:
                for _, (x0, _, x1, _) in shapes:
                    spans.setdefault(nets[name], []).append((x0 + x1) / 2 + origin)
    left_edge = -RING_GAP - RING - EDGE
    right_edge = width + RING_GAP + RING + EDGE
    ranges = {}
    for net, xs in spans.items():
        low, high = min(xs), max(xs)
        if net in LEFT_PINS:
            low = left_edge
        if net in RIGHT_PINS:
            high = right_edge
        ranges[net] = (low, high)
    missing = [net for net in PORTS if net not in ranges and net != "VSS"]
    if missing:
        raise RuntimeError(f"trim_rom: ports {', '.join(missing)} meet no cell")
    tracks, count = assign_tracks(ranges)
    first_track = lower_top + CHANNEL_GAP

    def track_y(net):
        return first_track + tracks[net] * TRACK_PITCH

    channel_top = first_track + (count - 1) * TRACK_PITCH + LINE / 2 + CHANNEL_GAP

    # upper row, upside down above the channel
    for item, nets, origin, bottom, height in placed_upper:
        base = channel_top + height
        top.insert(pya.CellInstArray(item.cell.cell_index(), pya.Trans(pya.Trans.M0, um(origin), um(base))))
        for name, shapes in item.pins.items():
            for metal, (x0, y0, x1, y1) in shapes:
                if name == "VSS":
                    rails.append(((x0 + origin, base - y1, x1 + origin, base - y0), "above"))
                elif name in nets:
                    terminals.append((nets[name], (x0 + x1) / 2 + origin, base - y1, "Metal4"))
    upper_top = max(channel_top + height - bottom for _, _, _, bottom, height in placed_upper)

    # stubs, vias and tracks
    for net, x, edge, metal in terminals:
        y = track_y(net)
        if metal == "Metal2":
            box(top, "Metal2", x - LINE / 2, edge, x + LINE / 2, y + SEGMENT_END)
            square(top, "Via2", x, y, RULES["Vn.a"])
        else:
            box(top, "Metal4", x - LINE / 2, y - SEGMENT_END, x + LINE / 2, edge)
            square(top, "Via3", x, y, RULES["Vn.a"])
    for net, span in ranges.items():
        low, high = padded(span)
        y = track_y(net)
        low = low if net in LEFT_PINS else low - SEGMENT_END
        high = high if net in RIGHT_PINS else high + SEGMENT_END
        box(top, "Metal3", low, y - LINE / 2, high, y + LINE / 2)

    # ring, and the VSS rails joined to it
    inner = (-RING_GAP, lower_bottom(lower) - RING_GAP, width + RING_GAP, upper_top + RING_GAP)
    outer = tap_ring(top, *inner, width=RING)
    for (x0, y0, x1, y1), side in rails:
        if side == "below":
            box(top, "Metal1", x0, inner[1] - RING / 2, x1, y1)
        else:
            box(top, "Metal1", x0, y0, x1, inner[3] + RING / 2)
    box(top, "ThickGateOx", outer[0] - 0.3, outer[1] - 0.3, outer[2] + 0.3, outer[3] + 0.3)

    # pins
    for net in LEFT_PINS:
        y = track_y(net)
        pin(top, "Metal3", net, left_edge, y - LINE / 2, left_edge + 0.5, y + LINE / 2)
    for net in RIGHT_PINS:
        y = track_y(net)
        pin(top, "Metal3", net, right_edge - 0.5, y - LINE / 2, right_edge, y + LINE / 2)
    middle = (outer[1] + outer[3]) / 2
    pin(top, "Metal1", "VSS", outer[0], middle - 0.5, outer[0] + RING, middle + 0.5)

    print(f"trim_rom: {outer[2] - outer[0]:.2f} x {outer[3] - outer[1]:.2f} um, "
          f"{(outer[2] - outer[0]) * (outer[3] - outer[1]):.0f} um2, lower row {lower_width:.1f} um, "
          f"upper row {upper_width:.1f} um, {count} channel tracks, {len(contents.vias(values))} vias")
    return top


def lower_bottom(lower):
    return min(extent(item)[2] for item, _ in lower)
