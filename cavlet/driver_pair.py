"""The bridge drivers: two identical four-stage inverter chains, mirrored about the block's axis."""

import pya

from cavlet import primitives
from cavlet.primitives import on_grid
from cavlet.structures import box, contact_row, cuts, pin, tap_ring, via1
from cavlet.technology import RULES, um

# Stage sizes as (nmos width, nmos fingers, pmos width, pmos fingers), in um.
# xschem/driver_chain.sch carries the same values.
STAGES = ((1.3, 1, 3.9, 1), (7.0, 1, 21.0, 1), (37.0, 2, 111.0, 4), (200.0, 8, 600.0, 16))

# Floorplan of the block, see "Floorplan of the sensor bridge"
BLOCK_WIDTH = 226.16
OUTPUT_X = -33.0        # DP of wien_core, from the axis
CHAIN_CLEARANCE = 36.0  # from the axis to the chain's inner edge

RING = 0.6
WELL_SPACE = 0.62       # NW.d1, NW.e1 and NW.f1 inside ThickGateOx
TAP_TO_DEVICE = 0.6
BAND_TO_NMOS = 4.1      # pmos gate strap, n+ ring side, well edge, p+ strip and nmos gate strap
NMOS_TO_RING = 0.5
TIE_SPACE = 0.9         # gate tie to the next stage's first strap
STRAP_HEIGHT = 6.0
PLATE_GAP = 1.5
TGO_MARGIN = 0.3


def upside_down(shape):
    """A box of a device cell as it lies when the cell is placed mirrored about y = 0."""
    left, bottom, right, top = shape
    return (left, -top, right, -bottom)


def moved(shape, dx, dy):
    left, bottom, right, top = shape
    return (left + dx, bottom + dy, right + dx, top + dy)


def chain(layout):
    """One driver chain. Returns the cell and its points of contact, in its own um.

    The pmos row sits at the bottom inside an NWell and an n+ ring, the nmos row
    above it, and a p+ ring encloses both. The gates of each stage face a middle
    band, where one Metal2 bus per stage joins the drains and carries the output
    on to the next stage's gate straps.
    """
    cell = layout.create_cell("driver_chain")
    pmos_finger = max(pw / pf for _, _, pw, pf in STAGES)
    nmos_finger = max(nw / nf for nw, nf, _, _ in STAGES)

    # rows, from the bottom up
    well_bottom = RING + WELL_SPACE + 0.08
    nring_bottom = well_bottom + WELL_SPACE + 0.03
    pmos_bottom = nring_bottom + RING + TAP_TO_DEVICE
    pmos_top = pmos_bottom + pmos_finger
    nring_top = pmos_top + 0.8
    well_top = nring_top + RING + WELL_SPACE + 0.03
    pstrip_bottom = well_top + WELL_SPACE + 0.03
    nmos_bottom = pmos_top + BAND_TO_NMOS
    nmos_top = nmos_bottom + nmos_finger
    ring_top = nmos_top + NMOS_TO_RING + RING

    # devices, left to right
    tie_x = []
    devices = []
    # from the p+ ring's inner edge past the well edge and the n+ ring to the first gate tie
    side = RING + WELL_SPACE + 0.08 + WELL_SPACE + 0.03 + RING
    x = side + 0.9
    for nmos_width, nmos_fingers, pmos_width, pmos_fingers in STAGES:
        tie_x.append(x)
        left = x + TIE_SPACE
        pfinger = pmos_width / pmos_fingers
        nfinger = nmos_width / nmos_fingers
        pmos = primitives.hv_mos(layout, "pmos", pmos_width, pmos_fingers,
                                 source_reach=pmos_top - pfinger - (nring_bottom + RING / 2),
                                 drain_reach=1.2)
        nmos = primitives.hv_mos(layout, "nmos", nmos_width, nmos_fingers,
                                 source_reach=ring_top - RING / 2 - (nmos_bottom + nfinger),
                                 drain_reach=1.2)
        pmos_y = pmos_top - pfinger
        cell.insert(pya.CellInstArray(pmos.cell.cell_index(), pya.Trans(um(left), um(pmos_y))))

        # The nmos is drawn upside down, so its gate faces the band below it, and
        # its right end lines up with the pmos, so both drains are near the output.
        nmos_x = left + pmos.terminal_x(pmos_fingers) - nmos.terminal_x(nmos_fingers)
        nmos_y = nmos_bottom + nfinger
        cell.insert(pya.CellInstArray(nmos.cell.cell_index(), pya.Trans(pya.Trans.M0, um(nmos_x), um(nmos_y))))
        devices.append((left, pmos, pmos_y, nmos_x, nmos, nmos_y))
        x = left + pmos.terminal_x(pmos_fingers) + 0.15 + 1.0
    width = x + 0.9 + side

    # gate ties and output buses
    band_bottom = pmos_top + 0.35
    band_top = nmos_bottom - 0.35
    for index, (left, pmos, pmos_y, nmos_x, nmos, nmos_y) in enumerate(devices):
        pgate = moved(pmos.gate, left, pmos_y)
        ngate = moved(upside_down(nmos.gate), nmos_x, nmos_y)
        tie = tie_x[index]
        for gate in (pgate, ngate):
            middle = (gate[1] + gate[3]) / 2
            box(cell, "Metal1", tie - 0.3, gate[1], gate[0] + 0.1, gate[3])
            box(cell, "Metal2", tie - 0.25, middle - 0.25, tie + 0.25, middle + 0.25)
            via1(cell, tie, middle)
        # the bus of a stage runs from its first drain to the next stage's gate tie
        end = tie_x[index + 1] + 0.3 if index + 1 < len(devices) else width
        box(cell, "Metal2", left, band_bottom, end, band_top)
    box(cell, "Metal2", 0, band_bottom, tie_x[0] + 0.3, band_top)

    # wells, implants and rings
    well_left = RING + WELL_SPACE + 0.08
    well_right = width - well_left
    box(cell, "NWell", well_left, well_bottom, well_right, well_top)
    nring = (well_left + WELL_SPACE + 0.03, nring_bottom, well_right - WELL_SPACE - 0.03, nring_top + RING)
    tap_ring(cell, nring[0] + RING, nring[1] + RING, nring[2] - RING, nring[3] - RING, width=RING, implant=None)
    tap_ring(cell, RING, RING, width - RING, ring_top - RING, width=RING)
    _p_strip(cell, RING, pstrip_bottom, width - RING, pstrip_bottom + RING)
    box(cell, "ThickGateOx", -TGO_MARGIN, -TGO_MARGIN, width + TGO_MARGIN, ring_top + TGO_MARGIN)

    # VDD strap on Metal2 under the chain, which the pmos source straps reach
    vdd_top = nring_bottom + RING
    box(cell, "Metal2", 0, -STRAP_HEIGHT, width, vdd_top)
    via_pitch = RULES["V1.a"] + RULES["V1.b"]
    cuts(cell, "Via1", on_grid(width / 2), on_grid(nring_bottom + RING / 2),
         int((nring[2] - nring[0] - 0.4) / via_pitch), 1, RULES["V1.a"], RULES["V1.b"])

    # VSS on two Metal3 plates over the chain, fed from the nmos source straps.
    # Two plates keep each under the 30 um width that needs slits (Slt.c).
    half = width / 2
    for left, right in ((0, half - PLATE_GAP / 2), (half + PLATE_GAP / 2, width)):
        box(cell, "Metal3", left, -STRAP_HEIGHT, right, ring_top)
    for _, _, _, nmos_x, nmos, nmos_y in devices:
        for strap in nmos.sources:
            low, _, high, _ = moved(upside_down(strap), nmos_x, nmos_y)
            x = (low + high) / 2
            if abs(x - half) < PLATE_GAP / 2 + 0.2:
                continue
            count = int((nmos_y - nmos_bottom - 0.4) / (RULES["Vn.a"] + RULES["Vn.b"])) + 1
            cuts(cell, "Via2", x, on_grid((nmos_bottom + nmos_y) / 2), 1, count, RULES["Vn.a"], RULES["Vn.b"])

    points = {"input": (0, band_bottom, 1.0, band_top), "output": (width - 1.0, band_bottom, width, band_top),
              "vss": (0, -STRAP_HEIGHT, width, 0), "vdd": (0, -STRAP_HEIGHT, width, vdd_top),
              "width": width, "height": ring_top}
    return cell, points


def _p_strip(cell, left, bottom, right, top):
    """A p+ substrate tap strip, joined at both ends to the p+ ring."""
    box(cell, "Activ", left, bottom, right, top)
    box(cell, "Metal1", left, bottom, right, top)
    box(cell, "pSD", left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
    contact_row(cell, left + 0.4, right - 0.4, (bottom + top) / 2, RULES["Cnt.a"] + RULES["Cnt.b"] + 0.02, along_x=True)


def build(layout):
    top = layout.create_cell("driver_pair")
    unit, points = chain(layout)
    axis = BLOCK_WIDTH / 2
    width = points["width"]
    rise = STRAP_HEIGHT

    # P chain on the left, N chain mirrored on the right
    left_x = axis - CHAIN_CLEARANCE - width
    top.insert(pya.CellInstArray(unit.cell_index(), pya.Trans(um(left_x), um(rise))))
    top.insert(pya.CellInstArray(unit.cell_index(), pya.Trans(pya.Trans.M90, um(axis + CHAIN_CLEARANCE + width), um(rise))))

    def mirrored(shape):
        left, bottom, right, top_y = shape
        return (2 * axis - right, bottom, 2 * axis - left, top_y)

    # clock inputs from the side edges, outputs under the bridge's input pins
    entry = moved(points["input"], left_x, rise)
    leave = moved(points["output"], left_x, rise)
    output = axis + OUTPUT_X
    wires = [("CKP", "CKN", (0, entry[1], entry[2], entry[3]), (0, entry[1], 1.0, entry[3])),
             ("DP", "DN", (leave[0], leave[1], output + 0.5, leave[3]), (output - 0.5, leave[1], output + 0.5, leave[3]))]
    for name, other, wire, place in wires:
        for label, shape, spot in ((name, wire, place), (other, mirrored(wire), mirrored(place))):
            box(top, "Metal2", *shape)
            pin(top, "Metal2", label, *spot)

    # supply straps across the whole pair, pins on the axis
    vss = moved(points["vss"], left_x, rise)
    vdd = moved(points["vdd"], left_x, rise)
    box(top, "Metal3", 0, vss[1], BLOCK_WIDTH, vss[3])
    box(top, "Metal2", 0, vdd[1], BLOCK_WIDTH, vdd[3])
    pin(top, "Metal3", "VSS", axis - 1.0, vss[1], axis + 1.0, vss[3])
    pin(top, "Metal2", "VDD", axis - 1.0, vdd[1], axis + 1.0, vdd[3])

    print(f"driver_pair: chain {width:.2f} x {points['height']:.2f} um, "
          f"pair {BLOCK_WIDTH:.2f} x {points['height'] + rise:.2f} um")
    return top
