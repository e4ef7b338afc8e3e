"""The whole sensor bridge: the drivers beside the resistor array, the capacitor array on top, a supply ring around."""

import pya

from cavlet import driver_pair, wien_core
from cavlet.driver_pair import moved
from cavlet.structures import box, cuts, label, layer, pin, pins_of
from cavlet.technology import RULES, um
from cavlet.wien_core import centre, single

# The driver pair's supply straps run under the resistor array, so they sit this far
# below its guard ring, where the ring's Metal1 and the core's VSS landing end.
STRAP_CLEARANCE = 0.6

# Supply ring: VDD on Metal2 and VSS on Metal3, one over the other
RING_GAP = 2.0
RING_WIDTH = 5.0

# VSS of the capacitor array joins the ring through a Metal3 tab at each lower corner
CAP_TAB = (-12.0, -8.0)

WIRE = 1.0


def via_cuts(cell, name, shape):
    """As many via cuts as fit on a landing, with the metal enclosure on every side."""
    size, space = RULES["Vn.a"], RULES["Vn.b"]
    enclosure = RULES["Vn.c1"]
    left, bottom, right, top = shape
    columns = max(int((right - left - 2 * enclosure + space) / (size + space)), 1)
    rows = max(int((top - bottom - 2 * enclosure + space) / (size + space)), 1)
    x, y = centre(shape)
    cuts(cell, name, x, y, columns, rows, size, space)


def up_to_metal4(cell, shape):
    """Via2 and Via3 from a Metal2 landing, with Metal3 and Metal4 of the same size."""
    via_cuts(cell, "Via2", shape)
    box(cell, "Metal3", *shape)
    via_cuts(cell, "Via3", shape)
    box(cell, "Metal4", *shape)


def matched(lengths):
    """Refuse driver wires whose lengths differ by more than one database unit."""
    if max(lengths.values()) - min(lengths.values()) > 0.001 + 1e-9:
        described = ", ".join(f"{name} {value:.3f} um" for name, value in sorted(lengths.items()))
        raise RuntimeError(f"driver wires differ: {described}")


def build(layout):
    cell = layout.create_cell("wien_bridge")
    core, channel = wien_core.draw(layout)
    drivers = driver_pair.build(layout)
    core_pins, driver_pins = pins_of(core), pins_of(drivers)

    # core at the origin, drivers on the same axis with their straps under the resistor array
    core_box, driver_box = core.dbbox(), drivers.dbbox()
    axis = core_box.center().x
    _, vss_strap = single(driver_pins, "VSS")
    _, vdd_strap = single(driver_pins, "VDD")
    strap_top = max(vss_strap[3], vdd_strap[3])
    resistor_bottom = core_box.bottom
    dx = axis - driver_box.center().x
    dy = resistor_bottom - STRAP_CLEARANCE - strap_top
    cell.insert(pya.CellInstArray(core.cell_index(), pya.Trans()))
    cell.insert(pya.CellInstArray(drivers.cell_index(), pya.Trans(um(dx), um(dy))))

    # supply ring around everything
    inside = core_box + driver_box.moved(dx, dy)
    inner = (inside.left - RING_GAP, inside.bottom - RING_GAP, inside.right + RING_GAP, inside.top + RING_GAP)
    outer = (inner[0] - RING_WIDTH, inner[1] - RING_WIDTH, inner[2] + RING_WIDTH, inner[3] + RING_WIDTH)
    sides = [
        (outer[0], outer[1], outer[2], inner[1]),
        (outer[0], inner[3], outer[2], outer[3]),
        (outer[0], inner[1], inner[0], inner[3]),
        (inner[2], inner[1], outer[2], inner[3]),
    ]
    for side in sides:
        box(cell, "Metal2", *side)
        box(cell, "Metal3", *side)

    # driver straps run out to the ring on their own metals, VDD on Metal2 and VSS on Metal3
    for name, metal, strap in (("VDD", "Metal2", vdd_strap), ("VSS", "Metal3", vss_strap)):
        _, bottom, _, top = moved(strap, dx, dy)
        box(cell, metal, inner[0], bottom, driver_box.left + dx + WIRE, top)
        box(cell, metal, driver_box.right + dx - WIRE, bottom, inner[2], top)

    # supply pins on the axis at the bottom edge, joined straight up to the driver straps
    # With a pin at each side edge, a supply fed from one of them, as the extraction's single
    # port is, reached the far chain through the ring and made it 1.2 ps slower.
    for name, metal, strap in (("VDD", "Metal2", vdd_strap), ("VSS", "Metal3", vss_strap)):
        _, bottom, _, top = moved(strap, dx, dy)
        half = (top - bottom) / 2
        box(cell, metal, axis - half, inner[1], axis + half, bottom + WIRE)
        pin(cell, metal, name, axis - half, outer[1], axis + half, inner[1])

    # VSS of the capacitor array: its tail at each lower corner, mirrored about the axis
    _, tail = single(core_pins, "VSS")
    for x in (centre(tail)[0], 2 * axis - centre(tail)[0]):
        if x < axis:
            box(cell, "Metal3", inner[0], CAP_TAB[0], x + WIRE / 2, CAP_TAB[1])
        else:
            box(cell, "Metal3", x - WIRE / 2, CAP_TAB[0], inner[2], CAP_TAB[1])
        box(cell, "Metal3", x - WIRE / 2, tail[1], x + WIRE / 2, CAP_TAB[1])

    # clock inputs cross the ring on Metal4 to the side edges
    for name, edge in (("CKP", outer[0]), ("CKN", outer[2])):
        _, entry = single(driver_pins, name)
        landing = moved(entry, dx, dy)
        up_to_metal4(cell, landing)
        box(cell, "Metal4", min(edge, landing[0]), landing[1], max(edge, landing[2]), landing[3])
        side = (edge, landing[1], edge + WIRE, landing[3]) if edge < axis else (edge - WIRE, landing[1], edge, landing[3])
        pin(cell, "Metal4", name, *side)

    # driver outputs rise on Metal4 to the core's input pins
    riser, to_array = {}, {}
    for name in ("DP", "DN"):
        _, output = single(driver_pins, name)
        _, target = single(core_pins, name)
        landing = moved(output, dx, dy)
        up_to_metal4(cell, landing)
        x, y = centre(landing)
        if abs(x - centre(target)[0]) > 1e-6:
            raise RuntimeError(f"{name}: driver output at x = {x:.3f} um, core input at {centre(target)[0]:.3f} um")
        box(cell, "Metal4", x - WIRE / 2, y, x + WIRE / 2, target[3])
        riser[name] = centre(target)[1] - y
        to_array[name] = riser[name] + channel[name]
        label(cell, "Metal4", name, x, (y + centre(target)[1]) / 2)
    matched(riser)
    matched(to_array)

    # outputs drop from the core's pins across the straps and the ring to the bottom edge
    for name in ("OUTP", "OUTN"):
        _, found = single(core_pins, name)
        left, bottom, right, _ = found
        box(cell, "Metal4", left, outer[1], right, bottom + WIRE)
        pin(cell, "Metal4", name, left, outer[1], right, outer[1] + WIRE)

    # probe labels on the bridge's inner nodes
    for name in ("XP", "XN"):
        texts = core.shapes(layer(layout, "Metal4.label")).each()
        found = [shape.dtext for shape in texts if shape.is_text() and shape.text_string == name]
        if len(found) != 1:
            raise RuntimeError(f"wien_core has {len(found)} labels {name}")
        label(cell, "Metal4", name, found[0].x, found[0].y)

    print(f"wien_bridge: DP {riser['DP']:.2f} um, DN {riser['DN']:.2f} um of Metal4 from driver output to core input")
    print(f"wien_bridge: DP {to_array['DP']:.2f} um, DN {to_array['DN']:.2f} um from driver output to the resistor array")
    # The cell still reports the empty box it had before the wiring went in until the layout is updated.
    layout.update()
    size = cell.dbbox()
    print(f"wien_bridge: {size.width():.2f} um x {size.height():.2f} um, {size.width() * size.height():.0f} um2")
    return cell
