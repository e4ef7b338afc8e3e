"""Shapes that the arrays share: boxes, vias, straps, pins and tap rings."""

import pya

from cavlet.technology import LAYERS, RULES, um


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def box(cell, name, left, bottom, right, top):
    """A rectangle on a named layer, corners in um."""
    shape = pya.Box(um(min(left, right)), um(min(bottom, top)), um(max(left, right)), um(max(bottom, top)))
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


def square(cell, name, x, y, size):
    half = size / 2
    return box(cell, name, x - half, y - half, x + half, y + half)


def via1(cell, x, y):
    square(cell, "Via1", x, y, RULES["V1.a"])


def via2(cell, x, y):
    square(cell, "Via2", x, y, RULES["Vn.a"])


def cuts(cell, name, x, y, columns, rows, size, space):
    """An array of via cuts centred on (x, y)."""
    pitch = size + space
    for column in range(columns):
        for row in range(rows):
            square(cell, name, x + (column - (columns - 1) / 2) * pitch, y + (row - (rows - 1) / 2) * pitch, size)


def via_stack(cell, x, y, top="Metal3", pad=0.6):
    """Vias from a Metal1 landing up to top, with square pads on the metals between."""
    via1(cell, x, y)
    square(cell, "Metal2", x, y, pad)
    if top == "Metal3":
        via2(cell, x, y)
        square(cell, "Metal3", x, y, pad)


def pin(cell, metal, name, left, bottom, right, top):
    """Pin shape and label of a port, on metal that is already drawn there."""
    box(cell, f"{metal}.pin", left, bottom, right, top)
    text = pya.Text(name, pya.Trans(um((left + right) / 2), um((bottom + top) / 2)))
    cell.shapes(layer(cell.layout(), f"{metal}.label")).insert(text)


def label(cell, metal, name, x, y):
    """A net name on metal that is already drawn there, without a pin shape."""
    cell.shapes(layer(cell.layout(), f"{metal}.label")).insert(pya.Text(name, pya.Trans(um(x), um(y))))


def pins_of(cell):
    """Every labelled pin shape of a cell as {name: [(metal, (left, bottom, right, top))]}, in um."""
    layout = cell.layout()
    found = {}
    for name in LAYERS:
        if not name.endswith(".pin"):
            continue
        metal = name[:-len(".pin")]
        labels = [(shape.text_string, shape.text_pos) for shape in cell.shapes(layer(layout, f"{metal}.label")).each()
                  if shape.is_text()]
        for shape in cell.shapes(layer(layout, name)).each():
            area = shape.bbox()
            names = {text for text, place in labels if area.contains(place)}
            if len(names) != 1:
                raise RuntimeError(f"{cell.name}: pin shape {area} on {metal} has labels {sorted(names)}")
            scaled = tuple(value * layout.dbu for value in (area.left, area.bottom, area.right, area.top))
            found.setdefault(names.pop(), []).append((metal, scaled))
    return found


def tap_ring(cell, left, bottom, right, top, width=0.6, implant="pSD"):
    """A closed tap ring whose inner edge is the given box, with contacts and Metal1.

    With implant "pSD" it is a p+ substrate ring. With None it is an n+ well tap,
    which the caller places inside an NWell.

    Returns the outer box in um.
    """
    outer = (left - width, bottom - width, right + width, top + width)
    sides = [
        (outer[0], outer[1], outer[2], bottom),
        (outer[0], top, outer[2], outer[3]),
        (outer[0], bottom, left, top),
        (right, bottom, outer[2], top),
    ]
    for side in sides:
        box(cell, "Activ", *side)
        box(cell, "Metal1", *side)

    # pSD over the Activ, by more than pSD.c1 on both edges
    margin = 0.1
    if implant:
        for side in sides:
            grown = (side[0] - margin, side[1] - margin, side[2] + margin, side[3] + margin)
            box(cell, implant, *grown)

    # contact rows along the middle of each side
    pitch = RULES["Cnt.a"] + RULES["Cnt.b"] + 0.02
    middle = width / 2
    contact_row(cell, outer[0] + middle, outer[2] - middle, outer[1] + middle, pitch, along_x=True)
    contact_row(cell, outer[0] + middle, outer[2] - middle, outer[3] - middle, pitch, along_x=True)
    contact_row(cell, outer[1] + width + pitch, outer[3] - width - pitch, outer[0] + middle, pitch, along_x=False)
    contact_row(cell, outer[1] + width + pitch, outer[3] - width - pitch, outer[2] - middle, pitch, along_x=False)
    return outer


def contact_row(cell, start, end, across, pitch, along_x):
    """Contacts from start to end along one axis, centred in the span, at across on the other."""
    count = int((end - start) / pitch) + 1
    used = (count - 1) * pitch
    first = start + ((end - start) - used) / 2
    for index in range(count):
        # snapped to the 5 nm grid, which a centred row of any length can leave
        place = round(round((first + index * pitch) / 0.005) * 0.005, 3)
        x, y = (place, across) if along_x else (across, place)
        square(cell, "Cont", x, y, RULES["Cnt.a"])
