"""Mirror symmetry of wien_bridge about its vertical axis, read from its GDS."""

import argparse
import sys
from dataclasses import dataclass

import klayout.db as db

from cavlet.checks.gds import CheckError, find_cell, read_layout
from cavlet.technology import LAYERS, KitError, kit_layer_names

CELL = "wien_bridge"

# Placed cells whose shapes are compared with the top cell's. The arrays' inner
# wiring follows their common-centroid patterns, which the centroid check holds,
# so of wien_core and its arrays only the bounding boxes are compared.
DRAWN = ("driver_pair",)
BOXED = ("wien_core",)


@dataclass(frozen=True)
class Listed:
    """Shapes of the top cell that are not mirror images by design.

    The shapes are those of the top cell on the listed layers that hold the named
    labels, and the places of their mirror images.
    """
    name: str
    labels: tuple
    layers: tuple
    reason: str


EXCEPTIONS = (
    Listed(
        name="output drops",
        labels=("OUTP", "OUTN"),
        layers=("Metal4", "Metal4.pin", "Metal4.label"),
        reason="the resistor array puts OUTN at 120.23 um and OUTP at 128.93 um, both right of the axis, "
               "so their drops to the bottom edge have no mirror images",
    ),
)

# Labels are compared by place alone, because CKP and CKN, DP and DN, and XP and XN
# are mirror images that differ only in their names.
LABEL_SUFFIX = ".label"


@dataclass(frozen=True)
class Mismatch:
    layer: str
    box: tuple
    area: float
    what: str = "shape"


def layer_names(layout, path):
    """Each layer of the layout by its name, our own names first and the kit's for the rest.

    A layer that neither names is refused, since the check cannot say what it holds.
    Where the kit gives a layer one of our names for other numbers, as it calls 50/1
    Metal4.label, the numbers are added to its name to keep the two apart.
    """
    try:
        kit = kit_layer_names()
    except KitError as error:
        raise CheckError(str(error)) from None
    ours = {numbers: name for name, numbers in LAYERS.items()}
    names = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        numbers = (info.layer, info.datatype)
        name = ours.get(numbers)
        if name is None and numbers in kit:
            name = kit[numbers]
            if name in LAYERS:
                name = f"{name} {info.layer}/{info.datatype}"
        if name is None:
            raise CheckError(f"{path}: layer {info.layer}/{info.datatype} is not a layer of the kit")
        names[index] = name
    return names


def mirror(layout, cell):
    """The reflection about the cell's vertical axis, in database units."""
    box = cell.bbox()
    return db.Trans(db.Trans.M90, box.left + box.right, 0)


def placed(cell, names):
    """The instances of cell whose cells are named, each once for every placement."""
    for instance in cell.each_inst():
        if instance.cell.name in names:
            yield from ((instance.cell, transformation) for transformation in instance.cell_inst.each_trans())


def drawn(layout, top, index):
    """The shapes of the top cell and of the drawn cells on one layer, merged."""
    region = db.Region(top.shapes(index))
    for cell, transformation in placed(top, DRAWN):
        region += db.Region(cell.begin_shapes_rec(index)).transformed(transformation)
    return region.merged()


def position(shape):
    # text_pos is a displacement, which a transformation would not move
    return db.Point(shape.text_pos.x, shape.text_pos.y)


def texts(layout, top, index):
    """The labels of the top cell and of the drawn cells on one layer, as (name, point)."""
    found = [(shape.text_string, position(shape)) for shape in top.shapes(index).each() if shape.is_text()]
    for cell, transformation in placed(top, DRAWN):
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                found.append((shape.text_string, transformation * (shapes.trans() * position(shape))))
            shapes.next()
    return found


def excused(layout, top, names, reflection):
    """The shapes that each listed exception covers on each of its layers, and their mirror images.

    Only the shapes that hold a listed label are excused, each as it is drawn, so a
    wire that joins one of them is still compared.
    """
    indexes = {name: index for index, name in names.items()}
    areas = {}
    for listed in EXCEPTIONS:
        label_layers = [layer for layer in listed.layers if layer.endswith(LABEL_SUFFIX)]
        found = [(text, point) for layer in label_layers if layer in indexes
                 for text, point in texts(layout, top, indexes[layer]) if text in listed.labels]
        counts = {label: sum(1 for text, _ in found if text == label) for label in listed.labels}
        if any(count != 1 for count in counts.values()):
            described = ", ".join(f"{label} {count} times" for label, count in counts.items())
            raise CheckError(f"the listed exception '{listed.name}' needs the labels "
                             f"{', '.join(listed.labels)} once each, and found {described}")
        for layer in listed.layers:
            if layer.endswith(LABEL_SUFFIX) or layer not in indexes:
                continue
            touched = db.Region()
            for shape in top.shapes(indexes[layer]).each():
                if shape.is_text():
                    continue
                polygon = db.Region(shape.polygon)
                if any(not polygon.interacting(spot(point)).is_empty() for _, point in found):
                    touched += polygon
            area, image = areas.get(layer, (db.Region(), db.Region()))
            areas[layer] = (area + touched, image + touched.transformed(reflection))
    return areas


def spot(point):
    return db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))


def compare(layout, top, path):
    """Every place where the block differs from its mirror image, outside the listed exceptions."""
    names = layer_names(layout, path)
    reflection = mirror(layout, top)
    areas = excused(layout, top, names, reflection)
    scale = layout.dbu
    mismatches = []

    for index, name in sorted(names.items(), key=lambda item: item[1]):

        # labels on any layer, by place
        points = {(point.x, point.y) for _, point in texts(layout, top, index)}
        area, image = areas.get(name[:-len(LABEL_SUFFIX)] if name.endswith(LABEL_SUFFIX) else name,
                                (db.Region(), db.Region()))
        spared = area + image
        for x, y in sorted(points):
            mirrored = reflection * db.Point(x, y)
            if (mirrored.x, mirrored.y) not in points and spared.interacting(spot(db.Point(x, y))).is_empty():
                mismatches.append(Mismatch(name, box_um(db.Box(x, y, x, y), scale), 0.0, "label"))

        # shapes
        region = drawn(layout, top, index)
        difference = region ^ region.transformed(reflection)
        if name in areas:
            area, image = areas[name]
            difference -= area + image

            # The mirror place of a listed shape stays empty
            difference += (region & image) - area
        for polygon in difference.merged().each():
            mismatches.append(Mismatch(name, box_um(polygon.bbox(), scale), polygon.area() * scale * scale))

    boxes = placed_boxes(top)
    for name, box in boxes:
        if (name, box.transformed(reflection)) not in boxes:
            mismatches.append(Mismatch(f"{name} box", box_um(box, scale), box.area() * scale * scale, "placed cell"))

    return reflection.disp.x * scale / 2, mismatches


def placed_boxes(top):
    """The bounding box of every cell placed in the top cell, and in the boxed cells below it."""
    boxes = []
    for instance in top.each_inst():
        for outer in instance.cell_inst.each_trans():
            boxes.append((instance.cell.name, instance.cell.bbox().transformed(outer)))
            if instance.cell.name not in BOXED:
                continue
            for child in instance.cell.each_inst():
                for inner in child.cell_inst.each_trans():
                    boxes.append((child.cell.name, child.cell.bbox().transformed(outer * inner)))
    return boxes


def box_um(box, scale):
    return tuple(round(value * scale, 4) for value in (box.left, box.bottom, box.right, box.top))


def largest(mismatches):
    """The mismatch of the largest area. Of equal areas the first one given is kept."""
    found = mismatches[0]
    for mismatch in mismatches[1:]:
        if mismatch.area > found.area:
            found = mismatch
    return found


def describe(mismatch):
    left, bottom, right, top = mismatch.box
    if mismatch.what == "label":
        return f"{mismatch.layer}: a label at ({left:g}, {bottom:g}) um has no label at its mirror image"
    size = f"{right - left:.3f} x {top - bottom:.3f} um"
    return (f"{mismatch.layer}: a {mismatch.what} of {size} at ({left:g}, {bottom:g}; {right:g}, {top:g}) um "
            f"has no mirror image")


def report(axis, mismatches):
    """The lines that the check prints, and whether the block passes."""
    if not mismatches:
        lines = [f"mirror: {CELL} is its own mirror image about x = {axis:g} um"]
        lines += [f"mirror: listed exception '{exception.name}': {exception.reason}" for exception in EXCEPTIONS]
        return lines, True

    layers = sorted({mismatch.layer for mismatch in mismatches})
    lines = [f"mirror: {CELL} differs from its mirror image about x = {axis:g} um on {', '.join(layers)}"]
    worst = largest(mismatches)
    lines.append(f"mirror: largest, {describe(worst)}")
    ordered = sorted(mismatches, key=lambda mismatch: (mismatch.layer, mismatch.box))
    lines += [f"  {describe(mismatch)}" for mismatch in ordered]
    return lines, False


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m cavlet.checks.mirror",
        description=f"Compare {CELL} with its mirror image about its vertical axis.",
    )
    parser.add_argument("gds", help="GDS file of the block")
    arguments = parser.parse_args(argv)

    try:
        layout = read_layout(arguments.gds)
        top = find_cell(layout, arguments.gds, CELL)
        axis, mismatches = compare(layout, top, arguments.gds)
    except CheckError as error:
        print(f"mirror: error: {error}", file=sys.stderr)
        return 2

    lines, passed = report(axis, mismatches)
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
